CONFIG := signoff/yelta.toml
BENCHES := offset offset_sweep transfer transfer_ends loop testmode testmode_sweep noise supply channel powerdown wake
CORNER ?= tt
PYTHON ?= python3
PYTHON_EXE ?= python3
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
CORE_GDS := build/gds/yelta_core.gds
MACRO_GDS := build/gds/yelta.gds
LEAVES := core bias divider testmode
CONFIGS := core bias divider testmode macro
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
comma := ,
CORNERS := tt,ss_cold,fs_hot,ff_cold,ff_hot
JOBS ?= 4
CROSSINGS := ss_bcs_cold,ss_bcs_hot,ff_hot_low,ff_wcs_cold,ff_wcs_hot,sf_cold_low,sf_cold_high,sf_hot_low,sf_hot_high
CROSSING_BENCHES := offset,loop,transfer,testmode,supply
CHARACTERISE_BENCHES := rejection common_mode swing settling test_load production
MISMATCH_SAMPLES := 50
PRODUCTION_SAMPLES := 100
# the planted fault that the power-down screen must fail, built in a copy of the tree under build/
PD_FAULT := o1_hold_missing
PD_FAULT_TREE := build/faults/$(PD_FAULT)
TEST_CONDITION := temp_27.0_vdd_1.2
EXTREMES := temp_-40.0_vdd_1.08,temp_-40.0_vdd_1.32,temp_85.0_vdd_1.08,temp_85.0_vdd_1.32
PROCESSES := ss_cold,fs_hot,ff_cold

PLOT_RUNS := build/plots
LIGHT_RUNS := build/light_decks
LIGHT_SAMPLES := 20
NETLIST_BENCHES := offset transfer loop noise supply channel powerdown wake production testmode model
NETLIST_ROWS := sys_offset gain pm_follower pm_gain10 noise supply_current open_loop_gain function_tt function model_gain production_settle pd_current wake_us
space := $(subst ,, )

.PHONY: sequencer sequencer-test sequencer-flow sim test unit tools layout merged lef pdn plot plots rules light-decks netlist-check gain-spread gain-sensitivity gain-groups crossings technique noise-devices model ref-loop recovery characterise production-test production-powerdown production-fault plot-transfer-error plot-loop-gain plot-noise-density plot-mismatch-histograms $(addprefix sim-,$(BENCHES))

sim: $(addprefix sim-,$(BENCHES))

$(addprefix sim-,$(BENCHES)): sim-%: tools merged
	signoff sim $(CONFIG) $* --corner $(CORNER) --samples 0

# the CI check: the layouts and the macro's LEF from their scripts, the pytest cases, the own rule
# scripts on the macro, the sequencer's d_cosim model, then every configuration in signoff/: the
# drawn blocks, the macro, the channel, and the chopped variant
test: layout lef merged unit rules sequencer
	@echo "open items (signoff/pending):"
	@sed 's/^/  /' signoff/pending
	@test -s signoff/pending || echo "  none"
	for config in $(CONFIGS); do signoff run signoff/$$config.toml || exit 1; done
	signoff run $(CONFIG)
	signoff run $(CHOP_CONFIG)

tools:
	@for tool in signoff ngspice magic; do \
	  command -v $$tool >/dev/null || { echo "$$tool is not installed"; exit 1; }; \
	done
	@test -d "$$PDK_ROOT/ihp-sg13g2" || { echo "PDK_ROOT holds no ihp-sg13g2 kit"; exit 1; }

# each block's GDS and then the macro's, from the scripts every time (the kit's rppd PCell draws
# its own EXTBlock)
layout: tools
	for block in $(LEAVES) yelta; do KLAYOUT_PATH=$(KLAYOUT_PATH) $(PYTHON_EXE) layout/$$block.py || exit 1; done

# the netlists that signoff/yelta.toml simulates: each leaf's extraction by Magic (signoff extract
# on the leaf's own configuration) with the parallel fingers of every device merged into one
merged: layout
	for leaf in $(LEAVES); do \
	  cell=yelta_$$leaf; [ $$leaf = core ] && cell=yelta_core; \
	  signoff extract signoff/$$leaf.toml $$cell > build/extract_$$leaf.log 2>&1 || { cat build/extract_$$leaf.log; exit 1; }; \
	  $(PYTHON) layout/merge_fingers.py build/extracted/$$cell.spice build/merged/$$cell.spice || exit 1; \
	done

# the macro's LEF abstract, written by Magic from its GDS
lef: layout
	mkdir -p build/lef
	magic -dnull -noconsole -rcfile $(MAGICRC) < layout/lef.tcl > build/lef/magic.log 2>&1 || { tail -20 build/lef/magic.log; exit 1; }
	@test -s build/lef/yelta.lef || { echo "Magic wrote no build/lef/yelta.lef"; tail -20 build/lef/magic.log; exit 1; }

# the abstract placed alone in a floorplan and powered by the kit's OpenROAD grid (macro.toml's
# bench pdn runs the same, with signoff's default FLOW_HOME); prints pdn_unconnected
pdn: lef
	FLOW_HOME=$${FLOW_HOME:-/opt/orfs/flow} $(PYTHON) flow/macro_pdn.py --netlist ip/yelta.spice --out build/pdn

plot: layout
	$(PYTHON_EXE) layout/plot.py

# the datasheet's plots in doc/: the decks of benches/plots.toml write raw files, and 200 mismatch
# samples of the full offset sweep (at the offset rows' conditions) and of the transfer bench at tt
# give the histograms; plot-NAME draws one alone
plots: plot-transfer-error plot-loop-gain plot-noise-density plot-mismatch-histograms

plot-transfer-error: tools merged
	signoff sim benches/plots.toml transfer_error --corner $(CORNERS) --samples 0 -j $(JOBS) --out $(PLOT_RUNS)/transfer
	$(PYTHON) benches/plots.py $(PLOT_RUNS) --only transfer_error --command "make $@"

plot-loop-gain: tools merged
	signoff sim benches/plots.toml loop_gain --corner tt,ff_cold --samples 0 -j $(JOBS) --out $(PLOT_RUNS)/loop
	$(PYTHON) benches/plots.py $(PLOT_RUNS) --only loop_gain --command "make $@"

plot-noise-density: tools merged
	signoff sim benches/plots.toml noise_density --corner tt --samples 0 --out $(PLOT_RUNS)/noise
	$(PYTHON) benches/plots.py $(PLOT_RUNS) --only noise_density --command "make $@"

plot-mismatch-histograms: tools merged
	signoff sim $(CONFIG) offset_sweep --corner tt --at vdd=1.08 --at temp=-40,85 --samples 200 -j $(JOBS) --out $(PLOT_RUNS)/samples/offset
	signoff sim $(CONFIG) transfer --corner tt --samples 200 -j $(JOBS) --out $(PLOT_RUNS)/samples/transfer
	$(PYTHON) benches/plots.py $(PLOT_RUNS) --only mismatch_histograms --samples 200 --command "make $@"

# LU.b and the wide-line spacing, measured by the project's own script on the whole macro
rules: layout
	$(PYTHON) layout/rules.py $(MACRO_GDS) --cell yelta

unit:
	$(PYTHON) -m pytest -q tests

# the sequencer of yelta_chop. sequencer: its committed gate netlist (ip/yelta_sequencer.v) over
# a run-time copy of the kit's cell Verilog without its ifnone lines, which Icarus cannot take,
# compiled for ngspice's d_cosim (the decks' model yelta_sequencer_logic loads it)
SEQ_CELLS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
SEQ_VVP := build/sequencer/yelta_sequencer.vvp

sequencer:
	@command -v iverilog >/dev/null || { echo "iverilog is not installed"; exit 1; }
	@test -f $(SEQ_CELLS)/sg13g2_stdcell.v || { echo "$(SEQ_CELLS) holds no sg13g2_stdcell.v"; exit 1; }
	mkdir -p build/sequencer
	grep -v ifnone $(SEQ_CELLS)/sg13g2_stdcell.v > build/sequencer/sg13g2_stdcell.v
	iverilog -s yelta_sequencer -o $(SEQ_VVP) ip/yelta_sequencer.v build/sequencer/sg13g2_stdcell.v $(SEQ_CELLS)/sg13g2_udp.v

# the RTL and the gate netlist against the bench's reference model, and the reset test
sequencer-test:
	$(PYTHON) benches/sequencer.py

# the kit's stock OpenROAD flow from the RTL to the routed block, its slack, violations and cells,
# and the committed netlist and cell SPICE against what it makes now
# (python3 flow/sequencer_flow.py --update rewrites them)
sequencer-flow:
	FLOW_HOME=$${FLOW_HOME:-/opt/orfs/flow} $(PYTHON) flow/sequencer_flow.py

# each sampled row's light deck beside its full bench on the same fixed-seed samples at one of the
# row's conditions, and the offset decks at every locked corner; writes doc/light_decks.rst
light-decks: tools merged
	signoff sim $(CONFIG) offset offset_sweep --corner tt --at vdd=1.08 --at temp=85 --samples $(LIGHT_SAMPLES) -j $(JOBS) --out $(LIGHT_RUNS)/offset
	signoff sim $(CONFIG) testmode testmode_sweep --corner tt --at vdd=1.32 --at temp=85 --samples $(LIGHT_SAMPLES) -j $(JOBS) --out $(LIGHT_RUNS)/testmode
	signoff sim $(CONFIG) transfer_ends transfer --corner tt --samples $(LIGHT_SAMPLES) -j $(JOBS) --out $(LIGHT_RUNS)/gain
	signoff sim $(CONFIG) offset offset_sweep --corner $(CORNERS) --samples 0 -j $(JOBS) --out $(LIGHT_RUNS)/corners
	$(PYTHON) benches/light_decks.py $(LIGHT_RUNS) --samples $(LIGHT_SAMPLES) --command "make light-decks" --out doc/light_decks.rst

# the channel's corner benches on the merged netlists and on Magic's own, a device a finger, at
# every locked corner without mismatch; writes doc/netlist.rst
# (signoff sim exits 1 where a row held at fewer corners misses at the others; the table refuses
# a run that lacks a row or a corner)
netlist-check: tools merged
	signoff sim $(CONFIG) $(NETLIST_BENCHES) --corner $(CORNERS) --samples 0 -j $(JOBS) --out build/netlist/merged || true
	signoff sim $(CONFIG) $(NETLIST_BENCHES) --corner $(CORNERS) --samples 0 -j $(JOBS) -D netlists=build/extracted --out build/netlist/fingers || true
	$(PYTHON) benches/netlist_table.py build/netlist/merged build/netlist/fingers --corners $(CORNERS) --rows $(subst $(space),$(comma),$(NETLIST_ROWS)) --command "make netlist-check" --out doc/netlist.rst

# 200 mismatch samples of the transfer bench at every locked corner: mean, sigma, share within 1%
gain-spread: tools merged
	signoff sim $(CONFIG) transfer --corner $(CORNERS) --samples 200 -j $(JOBS) --out build/gain_spread
	$(PYTHON) benches/gain_spread.py build/gain_spread --corners $(CORNERS) --samples 200

# the gain's sensitivity to each device times the kit's sigma for its area
gain-sensitivity: tools
	signoff sim benches/studies.toml gain_sensitivity --corner $(CORNER) --samples 0 --out build/gain_sensitivity
	grep -E '^(group_|sigma_sum_vv|gain_vv)' build/gain_sensitivity/spec/gain_sensitivity/$(CORNER)/command.log

# 100 mismatch samples with the mismatch of one group of devices at a time: the sigma of each
# gain_GROUP_vv is that group's share
gain-groups: tools
	signoff sim benches/studies.toml gain_sensitivity --corner $(CORNER) --samples 100 -j $(JOBS) --out build/gain_groups

# each block's shortest bench once at the crossings that no locked corner names; writes doc/crossings.rst
# signoff sim exits 1 when a row is missed; the table is written all the same, refuses a missing
# figure, and exits 2 on a miss
crossings: tools merged
	signoff sim benches/crossings.toml $(subst $(comma), ,$(CROSSING_BENCHES)) --corner $(CROSSINGS) --samples 0 -j $(JOBS) --out build/crossings || true
	$(PYTHON) benches/crossings_table.py build/crossings --config benches/crossings.toml --benches $(CROSSING_BENCHES) --corners $(CROSSINGS) --command "make crossings" --out doc/crossings.rst

# the half-circuit stage 2 against the conventional one at every locked corner; writes doc/technique.rst
technique: tools
	signoff sim benches/studies.toml technique --corner $(CORNERS) --samples 0 -j $(JOBS) --out build/technique
	$(PYTHON) benches/technique_table.py build/technique --corners $(CORNERS) --command "make technique" --out doc/technique.rst

# the noise bench with the core split into device groups, on the schematic
noise-devices: tools
	signoff sim benches/studies.toml noise_devices --corner $(CORNER) --samples 0 --out build/noise_devices

# the model at every locked corner and at the offset-yield row's conditions, beside 200 offset
# samples there and the gain spread; writes doc/model.rst
model: tools merged
	signoff sim $(CONFIG) model --corner $(CORNERS) --samples 0 -j $(JOBS) --out build/model
	signoff sim $(CONFIG) model --corner tt --at vdd=1.08 --at temp=-40,85 --samples 0 -j $(JOBS) --out build/model_yield
	signoff sim $(CONFIG) offset_sweep --corner tt --at vdd=1.08 --at temp=-40,85 --samples 200 -j $(JOBS) --out build/model_offset
	$(PYTHON) model/table.py build/model --corners $(CORNERS) --yield-run build/model_yield \
	  --yield-conditions tt_temp_-40.0_vdd_1.08,tt_temp_85.0_vdd_1.08 --offset-run build/model_offset \
	  --sample-conditions tt_temp_-40.0_vdd_1.08,tt_temp_85.0_vdd_1.08 --samples 200 --command "make model" \
	  --offset-command "signoff sim $(CONFIG) offset_sweep --corner tt --at vdd=1.08 --at temp=-40,85 --samples 200" --out doc/model.rst

# the minor loop through REF's source resistance and the divider, with FB held, on the schematic
ref-loop: tools
	signoff sim benches/studies.toml ref_loop --corner $(CORNERS) --samples 0 -j $(JOBS) --out build/ref_loop

# start-up from supply ramps and from the rails, and recovery from overloads, in both modes on the
# extracted core at the corners of the widest swing in speed: ff_cold, ss_cold and ff_hot
recovery: tools merged
	signoff sim benches/recovery.toml startup rails overload --corner ff_cold,ss_cold,ff_hot --samples 0 -j $(JOBS) --out build/recovery

# the datasheet's benches at every locked corner, and the rejection over mismatch at tt; writes
# doc/characterisation.rst
characterise: tools merged
	signoff sim benches/datasheet.toml $(CHARACTERISE_BENCHES) --corner $(CORNERS) --samples 0 -j 2 --out build/characterise
	signoff sim benches/datasheet.toml rejection --corner tt --samples $(MISMATCH_SAMPLES) -j 2 --out build/characterise/mismatch
	$(PYTHON) benches/characterise_table.py build/characterise build/characterise/mismatch --corners $(CORNERS) --samples $(MISMATCH_SAMPLES) --command "signoff sim benches/datasheet.toml $(CHARACTERISE_BENCHES) --corner $(CORNERS) --samples 0" --mismatch-command "signoff sim benches/datasheet.toml rejection --corner tt --samples $(MISMATCH_SAMPLES)" --out doc/characterisation.rst

# the production, power-up and production power-down benches at every locked corner; offset,
# transfer and supply over mismatch at the test condition and offset and transfer at the range's
# extremes with the same samples; the other processes without mismatch; the planted fault's
# power-down reads at the test condition. Writes doc/production_test.rst
production-test: tools merged production-powerdown production-fault
	signoff sim $(CONFIG) production --corner $(CORNERS) --samples 0 -j 2 --out build/production
	signoff sim benches/datasheet.toml powerup --corner $(CORNERS) --samples 0 -j 2 --out build/powerup
	signoff sim $(CONFIG) offset_sweep transfer supply --corner tt --at vdd=1.2 --at temp=27 --samples $(PRODUCTION_SAMPLES) -j 2 --out build/production_limits/test
	signoff sim $(CONFIG) offset_sweep transfer --corner tt --at vdd=1.08,1.32 --at temp=-40,85 --samples $(PRODUCTION_SAMPLES) -j 2 --out build/production_limits/extremes
	signoff sim $(CONFIG) offset_sweep transfer --corner $(PROCESSES) --at vdd=1.08,1.2,1.32 --at temp=-40,27,85 --samples 0 -j 2 --out build/production_limits/process
	signoff sim $(CONFIG) offset_sweep --corner tt --at vdd=1.2,1.08,1.32 --at temp=27,-40,85 --samples 0 -j 2 --out build/production_limits/nominal
	$(PYTHON) benches/production_limits.py build/production --powerup build/powerup --powerdown build/production_powerdown --fault $(PD_FAULT)=$(PD_FAULT_TREE)/build/production_powerdown $(addprefix build/production_limits/,test extremes process nominal) --corners $(CORNERS) --sampled tt --test $(TEST_CONDITION) --extremes $(EXTREMES) --processes $(PROCESSES) --samples $(PRODUCTION_SAMPLES) --command "signoff sim $(CONFIG) production --corner $(CORNERS) --samples 0" --command "signoff sim benches/datasheet.toml powerup --corner $(CORNERS) --samples 0" --command "signoff sim benches/datasheet.toml production_powerdown --corner $(CORNERS) --samples 0" --command "signoff sim $(CONFIG) offset_sweep transfer supply --corner tt --at vdd=1.2 --at temp=27 --samples $(PRODUCTION_SAMPLES)" --command "signoff sim $(CONFIG) offset_sweep transfer --corner tt --at vdd=1.08,1.32 --at temp=-40,85 --samples $(PRODUCTION_SAMPLES)" --command "signoff sim $(CONFIG) offset_sweep transfer --corner $(PROCESSES) --at vdd=1.08,1.2,1.32 --at temp=-40,27,85 --samples 0" --command "signoff sim $(CONFIG) offset_sweep --corner tt --at vdd=1.2,1.08,1.32 --at temp=27,-40,85 --samples 0" --command "make production-fault: signoff sim benches/datasheet.toml production_powerdown --corner tt --samples 0, in a copy of the tree with tests/faults/$(PD_FAULT).patch applied" --out doc/production_test.rst

# the power-down screen's bench: EN open, EN low and the wake, at every locked corner
production-powerdown: tools merged
	signoff sim benches/datasheet.toml production_powerdown --corner $(CORNERS) --samples 0 -j 2 --out build/production_powerdown

# the planted fault in a copy of the tree (never in the tree itself): the patch, its layout, and
# the power-down bench at the test condition (tt: 1.2 V, 27 C). The copy leaves out build/ and git
production-fault: tools
	rm -rf $(PD_FAULT_TREE)
	mkdir -p $(PD_FAULT_TREE)
	tar -c --exclude=./build --exclude=./.git . | tar -x -C $(PD_FAULT_TREE)
	cd $(PD_FAULT_TREE) && patch -p1 --no-backup-if-mismatch --batch < tests/faults/$(PD_FAULT).patch
	$(MAKE) -C $(PD_FAULT_TREE) merged
	cd $(PD_FAULT_TREE) && signoff sim benches/datasheet.toml production_powerdown --corner tt --samples 0 --out build/production_powerdown

# the chopped variant yelta_chop: every row of signoff/chop.toml (the sequencer's logic compiled
# for d_cosim first), and each of its benches alone at CORNER (default tt) with sim-chop-NAME, for
# bench chop_NAME (the residual's samples with CHOP_SAMPLES=N, none by default)
CHOP_CONFIG := signoff/chop.toml
CHOP_BENCHES := channel residual dc_check noise gain loop powerdown crosscheck drivers phases
CHOP_SAMPLES ?= 0
.PHONY: chop $(addprefix sim-chop-,$(CHOP_BENCHES))

chop: tools sequencer
	signoff run $(CHOP_CONFIG)

$(addprefix sim-chop-,$(CHOP_BENCHES)): sim-chop-%: tools sequencer
	signoff sim $(CHOP_CONFIG) chop_$* --corner $(CORNER) --samples $(CHOP_SAMPLES)

# the channel bench's transient over CHOP_SEEDS fixed-seed mismatch samples at tt (and once without),
# the DC method's residual on the same seeds, the DC check, and benches/chop_seeds_pairing.py, which
# shows from the decks that both benches draw the same mismatch for a seed; writes
# doc/chop_seeds.rst. signoff sim exits 1 where a row misses over the DC run's few samples (the
# residual row, signoff/pending); the table refuses a run that lacks a log, a figure or a seed
CHOP_SEEDS := 8
.PHONY: chop-seeds

chop-seeds: tools sequencer
	signoff sim $(CHOP_CONFIG) chop_channel --corner tt --samples $(CHOP_SEEDS) -j $(JOBS) --out build/chop_seeds
	signoff sim $(CHOP_CONFIG) chop_residual --corner tt --samples $(CHOP_SEEDS) -j $(JOBS) --out build/chop_seeds_dc || true
	signoff sim $(CHOP_CONFIG) chop_dc_check --corner tt --samples 0 --out build/chop_seeds_dc_check
	$(PYTHON) benches/chop_seeds_pairing.py build/chop_seeds build/chop_seeds_dc --samples $(CHOP_SEEDS) --work build/chop_seeds_pairing > build/chop_seeds_pairing.log
	$(PYTHON) benches/chop_seeds_table.py build/chop_seeds --dc-run build/chop_seeds_dc --dc-check-run build/chop_seeds_dc_check \
	  --pairing build/chop_seeds_pairing.log --samples $(CHOP_SEEDS) --command "make chop-seeds" --out doc/chop_seeds.rst
