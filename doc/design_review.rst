Design review
=============

The Yelta plan was reviewed before any circuit existed, and the first cut was reviewed again as
netlists, bench logs and reruns at conditions that no locked corner names. Each finding below has
its failing case, its severity, the fix in the design (or the reason for none) and the row, bench
or run that shows it closed. Severity is high where a binding row of the specification would fail,
medium where a margin or a plan target would, and low where only a stretch row or a document would.

R13 to R16 concern the chopped variant ``yelta_chop`` and name their own runs of
``signoff/chop.toml``, on the schematic at tt. Unless a row names another run, the figures come from ``signoff run signoff/yelta.toml`` on commit
2695ce3 (``bash .ci/run`` on a clean clone), whose benches simulate the drawn core from Magic's
extraction with the bias, divider and test-mode blocks on their schematics. The corners are tt,
ss_cold, fs_hot, ff_cold and ff_hot, in that order.

.. list-table::
   :header-rows: 1
   :widths: 4 14 22 6 22 32

   * - id
     - finding
     - failing case
     - severity
     - fix, or reason for none
     - shown by
   * - R1
     - open-loop gain does not close with a 50 kohm divider
     - A2 of 11 to 15 into 50 kohm gives 55 to 65 dB at typical: gain under 9.9 V/V, the function
       rows over 2 mV, 60 dB at ss_cold at risk
     - high
     - divider of 10 Ru = 194 kohm; stage 2 of N = 8 half-circuit copies (A2 near 124)
     - ``loop.aol_db``: 68.2, 70.0, 65.9, 71.2, 66.7 dB; rows open_loop_gain (70.0 dB at
       ss_cold), gain (9.974 V/V worst, fs_hot) and function (0.43 mV worst) met. The plan's own
       target of 66 dB at every corner is missed at fs_hot by 0.1 dB, with every row met there
   * - R2
     - the follower loses its phase margin to the tester's capacitance
     - TM = 1 at ff_cold with 10 pF behind TG_X: C(OUT) near 12 pF, p2 near the crossing, 35 to
       50 deg against 50
     - high
     - CT = 18 pF (four 55 by 55 um MIM units) switched beside CC at TM = 1, its free plate on REF
       in normal mode
     - row pm_follower with TEST at 1 Gohm and 10 pF: 88.4, 90.5, 92.4, 80.6, 80.8 deg. The sweep
       of TEST's capacitance from 0 to 20 pF (``benches/test_load.sp``, ``make characterise``,
       ``doc/characterisation.rst``, generated on commit ab8a24f) reads 70.8 deg at 20 pF at ff_cold, the least
   * - R3
     - input devices leave saturation hot at low supply
     - VDS(Uin) = VDD/2 - VSG(Up) + VGS(Uin) falls to 0.12 V at 85 C, 1.08 V with a load near
       VDD/2: A1 collapses and the gain reads 9.0 to 9.6
     - high
     - Up of 60/6 um in moderate inversion, Uin of 100/8 um at W/L = 12.5
     - ``loop.vds_in_mv``: 334, 274, 219, 441, 407 mV; rows gain and function met at fs_hot
   * - R4
     - the locked corners missed this topology's worst headroom
     - fast NMOS with slow PMOS, hot, 1.08 V leaves 30 to 50 mV less input VDS than ss hot
     - high
     - corner fs_hot in the lock
     - every row that holds at every corner runs and is met at fs_hot; ``make crossings`` adds sf
       at both temperatures and supplies (``doc/crossings.rst``, every row met)
   * - R5
     - gain spread from the two tails
     - in weak inversion each pair's gm follows its tail, so 200 um2 tails and R1's mismatch give
       sigma(G) of 0.5 to 0.6%
     - high
     - tail unit of two 30/10 um devices in series, 2 units a tail, common-centroid in the drawn
       core; divider units of 2.4/180 um
     - project row gain_spread (below, R10). The model's sigma(G) from the kit's mismatch of the
       tails and the divider units (``make model`` on commit b92c437, ``doc/model.rst``): 0.0146 to
       0.0205 V/V, against 0.0152 to 0.0218 V/V over 200 samples, and 4.5 ppm outside +-1% at
       ff_cold, the most
   * - R6
     - stretch bandwidth missed at slow and hot
     - GBW of 2.7 MHz at ss, 85 C with the wcs capacitor: 267 kHz against 300
     - low
     - CC = 4.5 pF in normal mode, CT only in test mode
     - stretch row bw_slow_hot: 393 kHz at ss_cold with 85 C
   * - R7
     - the systematic offset target is not credible at the corners
     - D1 - REF moves from 0 to 0.25 V; MP5's channel-length modulation leaves 20 to 35 uV, and 50
       to 100 uV with short loads
     - high
     - the half-circuit stage 2 at the load's density; Up of 60/6 um rather than L >= 8 um, against
       MP5's gate current (``doc/failures.rst``)
     - row sys_offset: 1.7, 6.7, 7.3, 1.5, 14.4 uV; row core_sys_offset of
       ``signoff/core.toml`` (the core alone as a follower): 2.0, 6.8, 11.0 uV at tt, ss_cold and
       ff_hot; fault stage2_density caught at every corner (169 to 373 uV); ``make technique``:
       the conventional stage 2 reads 95 to 175 uV on the same bench, a reduction of 86.4%
       (ff_hot) to 98.7% (ff_cold) (``doc/technique.rst``, on the schematic)
   * - R8
     - the first stage has little gain in this kit
     - gm/gds of sg13_lv_nmos at 5 uA is 27 to 45, so A1 is 16 to 22 rather than 40 to 50 dB
     - medium
     - open-loop gain taken in stage 2 (R1); Uin at L = 8 um
     - ``loop.a1_vv``: 20.6, 22.6, 16.7, 27.2, 19.4
   * - R9
     - noise rises once the load leaves strong inversion
     - with small devices the loads add as much as the inputs: 40 to 46 nV/rtHz with the divider
     - medium
     - Uin of 800 um2, Up of 360 um2, Ru of 19.4 kohm
     - row noise: 38.4 nV/rtHz at tt. By group, on the schematic (``make noise-devices`` on commit
       2695ce3): loads 26.6, divider 17.0, pair A 15.4, pair B 15.4, TG_N 2.5, bias 0.8, stage 2
       0.5, tails 0.4 nV/rtHz
   * - R10
     - closed-loop gain misses +-1% on a tenth of the parts
     - ``transfer.gain_vv`` over 100 samples of the first cut: sigma 0.027 to 0.038 V/V and the
       mean 0.3 to 0.7% low, so 5 to 12% of samples at each corner fall outside 9.9 to 10.1 V/V,
       while the locked row, without mismatch, passes
     - high
     - the sensitivity study (``doc/gain_spread.rst``) found the tails and R1; the tail unit became
       a 20 um stack, the divider units four times the area, and a trim sets R2/R1 near 9.033 to
       centre the mean against the finite loop gain
     - project row gain_spread (mean +- 3 sigma of 200 samples within 9.9 to 10.1 V/V at every
       locked corner): 9.927 to 10.074 V/V, worst ff_cold. ``make gain-spread`` on the schematic
       (commit e661b09): abs(mean - 10) + 3 sigma of 0.057 to 0.074 V/V, every sample within +-1%
   * - R11
     - the loop broken at FB reads negative at DC at ff_cold
     - the loop bench's T at ff_cold is -8,707 at DC with its phase rising from -180 deg, the mark
       of an open-loop pole in the right half plane, which would latch the amplifier if the closed
       loop carried it
     - low
     - none needed. The divider's current moves REF through its 50 ohm source and pair B's
       reference gate carries REF to OUT, a loop of 1.04 at ff_cold with FB held. The closed loop
       sees TAP - REF, which the divider fixes, and T's Nyquist curve encircles -1 once
       counterclockwise
     - ``make ref-loop`` on commit 0882a6b (schematic): the REF loop 0.66 at tt and 1.04 at
       ff_cold, all of it through MB2; ``make plot-loop-gain`` on commit 242ea4a (extracted): with
       REF at its source T reads +361 at DC and the margins move by 0.2 deg at most; ``make
       recovery`` on commit 2bc475e (extracted): no start-up, release from the rails or overload
       run at ff_cold, ss_cold and ff_hot ends at a rail or away from the mode's gain
   * - R12
     - the gain-10 phase margin collapses at the low end of the input range
     - with the bridge at -20 mV (OUT = REF - 200 mV) the loop bench, now run at balance and at -20
       and +20 mV, read 49.1, 68.9, 45.4, 49.0 and 39.4 deg in gain 10 at the five corners (70.9 at
       ff_hot at balance), schematic, on the tree of commit a10893c; MN8's VDS is VGS8 - 200 mV
       there, 24 mV at ff_hot, so MN8 runs in triode and its 12,800 um2 channel loads OUT. The
       datasheet's falling 400 mV step, which ends at -200 mV, rang for 10.5 us at ff_hot. The
       loop bench had measured at balance only, so the row passed
     - high
     - MN8 is 600/3 um, at the input devices' W/L as before, so S8 still sits at the pair sources,
       with 1,800 um2 of gate: the margin follows the gate area (59.5, 65.9 and 71.3 deg at ff_hot
       for L = 4, 3 and 2 um, schematic). A larger CC held 58.8 deg but cost 40% of the bandwidth,
       and a level shift under MN8's gate held 59.5 deg but raised the systematic offset to 91 uV
       (``doc/failures.rst``). The loop bench prints the worst of the three points as
       ``pm_gain10_deg``, ``pm_follower_deg`` and ``aol_db``, each point's figures beside them;
       the settling bench has two steps that end at -200 mV
     - ``signoff run signoff/yelta.toml`` on commit 768b24b (every block extracted): gain-10 margin
       at least 65.4 deg (ff_hot, -20 mV), follower at least 82.1 deg, open-loop gain at ss_cold
       67.9 dB, systematic offset at most 9.5 uV (tt); ``make technique`` on commit 768b24b: the
       half-circuit still removes 92.8 to 96.4% of the conventional stage's offset; ``make
       characterise`` on commit 736559e: the falling 400 mV step settles to 0.1% in 3.2 us at
       most (was 10.5), the 100 mV step that ends at -200 mV in 6.4 us (fs_hot; 7.2 us on
       Magic's netlist, the settling bench with ``-D netlists=build/extracted`` on commit 50d3848);
       ``make recovery`` on commit fbfcd0a: OUT returns from VSS in 17.5 us at ff_hot (was 22).
       Left open: stage 2's gain at the -20 mV end stays low when hot (MN8 still in triode), so
       ``make crossings`` on the tree of commit ee654b6 reads 58.98 dB of open-loop gain at
       ff_hot_low, its one miss of 81; the specification states that row at ss_cold only
       (67.9 dB), and the transfer error there is 0.90 mV
   * - R13
     - the chopped variant's 5 uV residual-offset goal cannot be met (plan)
     - stage 2 follows the demodulator, so its residue is not chopped: its systematic part and MP5
       against the mirror and MN7 against the tails, about 128 uV at O1 over A1 of 17 to 27, 5 to 8
       uV sigma at the input, abs(mean) + 3 sigma 20 to 34 uV; CH_B's charge into the tap's 17.5 kohm,
       2 f_chop dq R, 5.5 uV for 5 fC at CLK 2 MHz, over the goal alone
     - medium
     - the goal became 25 uV at every corner (stretch 10 uV), with CH_B's charge well under 1 fC.
       CH_B is four 1.5/0.3 um CMOS switches with no dummies (half-width dummies raised the charge
       by half: ``doc/failures.rst``); the residual is read by R16's DC method, each phase held,
       and the deck prints stage 2's share, -(O1 - D1)/A1 at the null, and the rest beside it
     - row ``residual`` of ``signoff/chop.toml`` (``signoff run`` on commit e39bc96, tt, 100
       samples): abs(mean) + 3 sigma 29.4 uV, not met, on the pending list with its best figure; its
       parts over the same samples: stage 2's share mean 24.0 uV, sigma 6.7 uV, the rest (mostly
       MP5's gate current on O1) mean -15.1 uV, the first stage's own offset, which chopping
       removes, sigma 289 uV. The spread fits under 25 uV; the mean is ``yelta_dda``'s own
       systematic offset (9.2 uV with ``yelta_dda`` in the same deck). 1.25 um tail cuts read
       21.9 uV at tt but moved fs_hot and ff_hot to -11.4 and -14.3 uV without mismatch and were
       not kept (``doc/failures.rst``); the next step changes stage 2, which ``yelta`` shares: MP5
       at the mirror's VSD and MN8's source at the pairs'. CH_B's charge: ``chb_dq_fc`` 0.12 to
       0.27 fC an edge over the five corners (``benches/chop_drivers.sp``, commit e29352a), rows
       ``chb_injection_1mhz`` and ``_2mhz`` 0.10 and 0.19 uV at tt (commit e39bc96)
   * - R14
     - the 0.5 uVpp low-frequency noise goal sits under the white floor, and the estimate missed
       what is not chopped (plan)
     - divider 17, input devices 17, loads 11 nV/rtHz: 0.55 uVpp at tt from the white floor alone;
       the loads' flicker at f_chop adds, and stage 2's flicker over A1 is not chopped
     - medium
     - goal 1 uVpp at CLK 1 MHz, printed at 0.25 and 2 MHz. ``benches/chop_noise.sp`` runs .noise
       with the phase held at each level and ``benches/chop_noise.py`` takes the first stage's
       contributions (the DDA with its choppers and drivers) at f_chop and its odd harmonics,
       folded with the square wave's weights,, and integrates from 0.1 to 10 Hz what is not chopped (the divider, TG_N, stage 2,
       the bias and the test-mode block), each term printed
     - row ``noise_1mhz`` (commit e39bc96, tt): 0.86 uVpp against 1 uVpp, 1.02 uVpp at CLK
       0.25 MHz and 0.83 at 2 MHz, printed. Its terms (nV rms, 0.1 to 10 Hz): first stage, chopped,
       106 at 1 MHz (33.7 nV/rtHz folded), not chopped 75.8 (divider 53.6, stage 2 53.0, TG_N
       7.8); the same bench without chopping reads 4.49 uV rms
   * - R15
     - a 1% make-before-break overlap on CH_N and CH_P breaks the offset and gain budgets (plan)
     - both switch sets on tie O1 to D1 through about 5.5 kohm: at full scale 0.3 uA for 2% of the
       time, 40 uV at the input and a 0.2% gain error
     - medium
     - the overlap is set by gate delays alone: each chopper's driver (``ip/yelta_chop_drivers.spice``)
       is two cross-coupled NORs whose weak series PMOS set how late a side turns on; CH_N and CH_P
       take the driver's outputs crossed (make before break), CH_A and CH_B straight (break before
       make)
     - bench ``chop_drivers`` at ss_cold (commit e39bc96): CH_N and CH_P overlap 2.05 ns an edge,
       0.0128% of the period at CLK 2 MHz in all (rows ``overlap_chn``, ``overlap_chp``, at most
       0.15%), make margins 0.533 and 0.536 ns; CH_A and CH_B break margins 0.649 and 0.558 ns,
       dead time 0.0067 and 0.0050%. CH_N and CH_P's NMOS now switch after their PMOS, which took
       the edge kick's charge out of O1: the DC check, row ``dc_check``, 0.90 uV at CLK 1 MHz
       against 7.6 before (``doc/failures.rst``, "The chopper's edge kick into O1")
   * - R16
     - the chopped rows could not run in CI as planned (plan)
     - the channel's transient with a standard-cell divider costs about 2.5 s a CLK cycle and
       stopped with 'timestep too small'; a residual sample by transient needs about 160 cycles, 20
       samples at five corners 11 CPU hours; in a DC run with CLK static the phase is whatever the
       solver leaves in free latches
     - high
     - the residual over mismatch from DC runs with the phase held at each level (no logic acts in
       a DC run), averaged over the phases, and checked once against a transient without mismatch
       (bench ``chop_dc_check``); every transient runs the sequencer's routed gate netlist through
       d_cosim (Icarus over the kit's cell Verilog, ``ip/yelta_sequencer.spice``), the drivers and
       switches as transistors; one transient at tt runs the same netlist as the kit's cells in
       SPICE (``ip/yelta_sequencer_cells.spice``, written by ``flow/netlist_to_spice.py``) beside
       the d_cosim copy (``benches/chop_crosscheck.sp``)
     - ``signoff run signoff/chop.toml`` on commit e39bc96: ``dc_check`` 0.90 uV at CLK 1 MHz
       (1.76 uV at 2 MHz, commit b35596c), against 2.5; ``crosscheck_out`` under 0.1 uV (the
       print's resolution) and ``crosscheck_edge`` 0.46 ns, against 20 uV and 5 ns; the channel's
       function row 0.43 mV against 2 mV. The whole configuration took 7.0 minutes on 6 cores and
       19 CPU minutes (``/usr/bin/time``, commit b21df8a); the whole of ``bash .ci/run`` on a clean
       clone of commit 9b5c772, with it, 11.3 minutes on 8 cores and 47.3 CPU minutes. ``make chop-seeds`` runs
       the transient over eight mismatch seeds beside the DC method on the same draws
       (``doc/chop_seeds.rst``)
   * - R17
     - in power-down the REF pin carries more than the whole 1 uA, and ``pd_current`` read the VDD
       pin alone
     - EN low, bridge at +20 mV, 5 uA into IBIAS, every leaf extracted, mean of 150 to 200 us: VDD
       478 nA and REF 1117 nA at ff_hot (1595 in all), 241 + 802 nA at fs_hot, 36 + 73 nA at tt
       (``signoff sim signoff/yelta.toml powerdown`` with REF's current printed, on the tree of
       commit d5af568). With NB clamped to 12 mV every unit of the NB mirror family still carries a
       few percent of its bias at ff, 85 C: MN7 leaks about 1.1 uA out of OUT through MN8, the
       divider feeds it from REF, and OUT sits 198 mV under REF; the tails leak about 0.3 uA from
       VDD through the PMOS holds
     - high
     - every tail unit and each of MN7's 16 units carries two minimum-length 10 um switches in
       series on its drain side, gated by ENI, drawn as two fingers beside the unit. On, the pair
       drops 1.4 to 2.0 mV at 5 uA (schematic, tt to fs_hot), which the long unit barely sees at
       its drain, so the diode needs no copy and IBIAS keeps its path at power-up (a switch at the diode's foot cut it, and the
       supply had not settled 40 us after the ramp: ``doc/failures.rst``). The bench prints the
       VDD and REF pin currents and their sum as ``pd_current_na``, REF counted where the chip's
       buffer sources it; current that the IP pushes into REF came from VDD and counts there
     - ``signoff run signoff/yelta.toml`` in ``bash .ci/run`` on a clean clone of commit d042287:
       ``pd_current`` 19.6, 1.7, 86.4, 58.1 and 291.3 nA at tt, ss_cold, fs_hot, ff_cold and ff_hot
       (VDD 18.2, 1.7, 43.9, 58.1, 208.8 nA; REF 1.4, 0.04, 42.5, -0.2, 82.4 nA), the goal of
       100 nA at tt met, OUT - REF -0.3 to -14.8 mV; planted ``o1_hold_missing`` reads 2.5 to
       4.0 uA and fails the row at every corner. The normal-mode rows before and after, d5af568
       against d042287: systematic offset 9.50, 8.73, 5.25, 7.02, 7.32 against 9.51, 8.68, 5.25,
       7.09, 7.07 uV; gain-10 margin at least 65.4 against 65.0 deg, follower 82.1 against 82.5
       deg; open-loop gain at ss_cold 67.9 dB both; noise at tt 38.4 nV/rtHz both; supply 105.2
       uA both. ``make technique`` on commit 086dd4e (schematic): the half-circuit removes 92.8
       to 96.4% of the conventional stage's offset (92.8 to 96.4% before). ``make gain-spread``
       (abs(mean - 10) + 3 sigma): 0.057 to 0.074 V/V on Magic's netlists on commit 9b03b7a,
       0.065 to 0.080 V/V on the merged netlists on commit 6894246 (0.076 before)
   * - R18
     - the production test never screened power-down, so a part with an open NB clamp or a
       missing hold passed
     - ``doc/production_test.rst`` read IDD in normal and test mode only; the planted
       ``o1_hold_missing`` draws 2.5 to 5.3 uA in power-down and passed its sequence
     - medium
     - three steps after the bridge points: VDD + REF current with EN left open, then with EN
       driven low, then the wake with OUT against its reading before power-down
       (``benches/production_powerdown.sp``); limits from the corner runs with a guard band
     - ``make production-test`` (runs on commit 55ac70e, ``doc/production_test.rst`` written on
       d75c5bb): VDD + REF limit 583 nA with EN open and with EN low, twice the corners' largest
       (291.4 nA at ff_hot), no corner near it (19.7 nA at tt); the wake read after 50 us within
       0.4 mV; ``o1_hold_missing`` on a copy of the tree reads 3,070 and 3,069 nA and fails both
       reads
   * - R19
     - the macro's abstract gave a chip flow little to connect to
     - ``build/lef/yelta.lef`` of commit d5af568: VDD and VSS as two short Metal4 bars in the lower
       left corner, the rings under obstructions, Metal5 and TopMetal1 obstructed over nearly the
       whole macro, no DIRECTION or USE on any pin; the kit's OpenROAD with a core and a macro grid
       stops with PDN-0232 and PDN-0233
     - medium
     - each ring carries a Metal5 ring and a TopMetal1 strap on each side, which are the VDD and
       VSS pins, with nothing above them; ``layout/lef.tcl`` gives every port its class and use
       (REF, IBIAS, OUT and TEST analog); the left column holds the test-mode block beside the
       divider and the core stands CT over its sink array, so the macro is 345.1 by 281.2 um
     - bench ``pdn`` of ``signoff/macro.toml`` (``flow/macro_pdn.py``, the kit's OpenROAD with
       ``pdngen`` and ``check_power_grid``): row ``pdn_unconnected`` 0 in the same CI run; area
       97,035 um2 against the limit of 120,000 and the goal of 100,000
   * - R20
     - the settling deck read its final value inside a 6 us tail
     - hot steps ending at -200 mV: band entered early
     - low
     - 60 us holds; a guard on a moving final mean
     - ``make characterise`` on commit 736559e

Smaller points
--------------

The pair sources sit near 0.41 V at typical, and the tail headroom is printed by the loop bench as
``vds_tail_low_mv``, ``vds_tail_bal_mv`` and ``vds_tail_high_mv``. MN8 leaves saturation in the lower
half of the output swing; an earlier review called that benign for DC, which holds (the transfer
sweep's -20 mV end meets the function rows at every corner), but not for the loop: that is R12.
The loop bench prints MN8's VDS at each point (``vds_mn8_low_mv``). TG_N's noise is split out by
``benches/noise_devices.sp`` (``vn_tg_n_nv``, schematic).

Found while drawing and extracting
----------------------------------

Two faults of the plan appeared only with the core drawn, and ``doc/failures.rst`` records both:
CT as one 110 by 110 um MIM device breaks the kit's MIM.g rule, so it is four units, and the core
takes 245.2 by 390.5 um rather than the plan's 250 by 250 um. The extracted core also brought back
a false DC operating point of the benches (NB run to -1e13 V from a cold start), which every DC
bench now avoids by starting NB at a diode's VGS.
