yelta chop drivers: dead time of CH_A and CH_B, overlap of CH_N and CH_P, CH_B's and CH_A's charge injection, over one chop period's two edges
.include ip/core_chop.spice

* supply
vdd vdd 0 {vdd}
* VDD/2, the level at which a switch gate is taken to cross
ehalf half 0 vdd 0 0.5

* bridge balanced, so the first stage's input is still and OUT rests at REF
vbr vbr 0 {vdd}
rb1 vbr bp 5k
rb2 bp 0 5k
rb3 vbr bn 5k
rb4 bn 0 5k

* reference, bias, normal mode; enabled, EN following VDD through 1 kohm
vref refs 0 {vdd/2}
rref refs ref 50
ibias 0 ibias 5u
rbias ibias 0 10meg
vtm tms 0 0
rtm tms tm 1k
een ens 0 vdd 0 1
ren ens en 1k

* the phase: a fast edge in place of the sequencer's dac_bridge (0.1 to 1 ns), the slow end. PH
* rises at 1 us into phase 2 and falls back at 3 us; each edge's gates and charge have settled
* long before the next (the figures per period are scaled to CLK 2 MHz, a 32 us chop period)
vph ph 0 pulse(0 {vdd} 1u 1n 1n 2u 4u)

* loads
xcl out 0 cap_cmim w=36.5u l=36.5u
rtest test 0 1g
ctest test 0 10p

* the blocks as ip/yelta_chop_channel.spice wires them, the sequencer's PH from vph. Zero-volt
* sources read the charge into the core's inputs: FB (the divider's tap and TG_N in place), INP
* and INN reach the DDA alone; REF also reaches stage 2 (MN8's gate, CT's free plate), which gives back what it
* takes once O1 and OUT have returned, as they do here with no mismatch
xbias vdd 0 ibias en nb eni yelta_bias
xcore vdd 0 nb inpc innc fbc refc out ton tonb eni ph yelta_core_chop
xdivider out tap ref 0 yelta_divider
xtestmode vdd 0 tm tap out fb test ton tonb yelta_testmode
vqfb fb fbc 0
vqref ref refc 0
vqinp bp inpc 0
vqinn bn innc 0

* solver start as in benches/offset.sp and loop.sp: NB at a diode's VGS, the loop at rest, gmin
* stepping first, and the drivers' gates at their phase-1 levels (PH = 0 at the start)
.nodeset v(nb)=0.35 v(out)={vdd/2} v(fb)={vdd/2}
.nodeset v(xcore.xdda.a1)={vdd} v(xcore.xdda.a1b)=0 v(xcore.xdda.a2)=0 v(xcore.xdda.a2b)={vdd}
+ v(xcore.xdda.b1)={vdd} v(xcore.xdda.b1b)=0 v(xcore.xdda.b2)=0 v(xcore.xdda.b2b)={vdd}
+ v(xcore.xdda.n1)={vdd} v(xcore.xdda.n1b)=0 v(xcore.xdda.n2)=0 v(xcore.xdda.n2b)={vdd}
+ v(xcore.xdda.p1)={vdd} v(xcore.xdda.p1b)=0 v(xcore.xdda.p2)=0 v(xcore.xdda.p2b)={vdd}
* charge to a tenth of an aC: ngspice's default chgtol of 10 fC would hide the injection; abstol
* stays at its default, as a finer one leaves the operating point unconverged. Gear integration,
* as the kit's MOS often stop trap with 'timestep too small'
.option method=gear reltol=1e-5 chgtol=1e-19 noopiter
.control
save v(half) v(ph) v(fb) v(ref) i(vqfb) i(vqref) i(vqinp) i(vqinn)
+ v(xcore.xdda.a1) v(xcore.xdda.a1b) v(xcore.xdda.a2) v(xcore.xdda.a2b) v(xcore.xdda.b1) v(xcore.xdda.b1b) v(xcore.xdda.b2) v(xcore.xdda.b2b)
+ v(xcore.xdda.n1) v(xcore.xdda.n1b) v(xcore.xdda.n2) v(xcore.xdda.n2b) v(xcore.xdda.p1) v(xcore.xdda.p1b) v(xcore.xdda.p2) v(xcore.xdda.p2b)
+ v(xcore.xdda.l1) v(xcore.xdda.l2) v(xcore.xdda.p3) v(xcore.xdda.p4)
tran 5n 4.5u

* each gate's crossing of VDD/2 at the rising edge of PH (after 0.9 us) and at the falling edge
* (after 2.9 us). A set of gates "starts" on or off at the first of its NMOS and PMOS gates to
* cross and "ends" at the last. Break before make: a set ends turning off before the other set
* starts turning on (dead time, its least value > 0 means the inputs never meet); the gates float
* from the first turning off to the last turning on (at most 1% of the period). Make before break:
* the incoming set ends turning on before the outgoing one starts turning off (make margin > 0
* means the tails always have a path); the sets may both conduct from the first turning on to the
* last turning off (the overlap, at most 12 ns an edge at CLK 2 MHz, 0.15% of the period in all)
* edge 1 is PH's rise (names ending r), edge 2 its fall (f)
set r = r
set f = f
foreach ch a b n p
  foreach e 1 2
    if $e = 1
      set s = r
      set from = 0.9u
      set up = rise=1
      set dn = fall=1
    else
      set s = f
      set from = 2.9u
      set up = fall=1
      set dn = rise=1
    end
    * set 1 (gates ch1 on the NMOS, ch1b on the PMOS) is on in phase 1: at the rising edge of PH
    * ch1 falls and ch1b rises, ch2 rises and ch2b falls; the other way at the falling edge
    meas tran t1_$ch$s when v(xcore.xdda.{$ch}1)=v(half) $dn from=$from
    meas tran t1b_$ch$s when v(xcore.xdda.{$ch}1b)=v(half) $up from=$from
    meas tran t2_$ch$s when v(xcore.xdda.{$ch}2)=v(half) $up from=$from
    meas tran t2b_$ch$s when v(xcore.xdda.{$ch}2b)=v(half) $dn from=$from
  end
end

* at the rising edge set 1 goes off and set 2 on, at the falling edge the reverse
foreach ch a b n p
  let a_ = t1_$ch$r
  let b_ = t1b_$ch$r
  let off_first_r_$ch = a_ - (a_ - b_)*(b_ lt a_)
  let off_last_r_$ch = a_ + (b_ - a_)*(b_ gt a_)
  let a_ = t2_$ch$r
  let b_ = t2b_$ch$r
  let on_first_r_$ch = a_ - (a_ - b_)*(b_ lt a_)
  let on_last_r_$ch = a_ + (b_ - a_)*(b_ gt a_)
  let a_ = t2_$ch$f
  let b_ = t2b_$ch$f
  let off_first_f_$ch = a_ - (a_ - b_)*(b_ lt a_)
  let off_last_f_$ch = a_ + (b_ - a_)*(b_ gt a_)
  let a_ = t1_$ch$f
  let b_ = t1b_$ch$f
  let on_first_f_$ch = a_ - (a_ - b_)*(b_ lt a_)
  let on_last_f_$ch = a_ + (b_ - a_)*(b_ gt a_)
end

* break before make, CH_A and CH_B
foreach ch a b
  let dead_r = 1e9*(on_first_r_$ch - off_last_r_$ch)
  let dead_f = 1e9*(on_first_f_$ch - off_last_f_$ch)
  let float_r = 1e9*(on_last_r_$ch - off_first_r_$ch)
  let float_f = 1e9*(on_last_f_$ch - off_first_f_$ch)
  let fig = dead_r - (dead_r - dead_f)*(dead_f lt dead_r)
  echo ch{$ch}_dead_ns = $&fig
  let fig = float_r + (float_f - float_r)*(float_f gt float_r)
  echo ch{$ch}_float_ns = $&fig
  * the share of the chop period at CLK 2 MHz (32 us) that the gates float, both edges
  let fig = 100*(float_r + float_f)/32000
  echo ch{$ch}_float_pct = $&fig
end

* make before break, CH_N and CH_P
foreach ch n p
  let make_r = 1e9*(off_first_r_$ch - on_last_r_$ch)
  let make_f = 1e9*(off_first_f_$ch - on_last_f_$ch)
  let over_r = 1e9*(off_last_r_$ch - on_first_r_$ch)
  let over_f = 1e9*(off_last_f_$ch - on_first_f_$ch)
  let fig = make_r - (make_r - make_f)*(make_f lt make_r)
  echo ch{$ch}_make_ns = $&fig
  let fig = over_r + (over_f - over_r)*(over_f gt over_r)
  echo ch{$ch}_overlap_ns = $&fig
  * the share of the chop period at CLK 2 MHz (32 us) that both sets may conduct, both edges
  let fig = 100*(over_r + over_f)/32000
  echo ch{$ch}_overlap_pct = $&fig
end

* the make in the circuit: a line left without a path would fall at once, 10 uA into some 0.1 pF
* (0.1 V a ns), and a load drain would rise. Each edge's largest fall of L1 and L2 and rise of P3
* and P4 within 50 ns, against their level before the edge; the switches' own gate feedthrough
* moves them by about 10 mV either way, a break would add tens of mV
foreach e 1 2
  if $e = 1
    set s = r
    set t0 = 0.95u
    set t1 = 0.999u
    set t2 = 1.05u
  else
    set s = f
    set t0 = 2.95u
    set t1 = 2.999u
    set t2 = 3.05u
  end
  foreach nd l1 l2 p3 p4
    meas tran {$nd}0_$s avg v(xcore.xdda.$nd) from=$t0 to=$t1
    meas tran {$nd}lo_$s min v(xcore.xdda.$nd) from=$t1 to=$t2
    meas tran {$nd}hi_$s max v(xcore.xdda.$nd) from=$t1 to=$t2
  end
end
let dips = vector(4)
let dips[0] = l10_r - l1lo_r
let dips[1] = l20_r - l2lo_r
let dips[2] = l10_f - l1lo_f
let dips[3] = l20_f - l2lo_f
let chn_line_dip_mv = 1000*vecmax(dips)
let jumps = vector(4)
let jumps[0] = p3hi_r - p30_r
let jumps[1] = p4hi_r - p40_r
let jumps[2] = p3hi_f - p30_f
let jumps[3] = p4hi_f - p40_f
let chp_drain_jump_mv = 1000*vecmax(jumps)
print chn_line_dip_mv chp_drain_jump_mv

* charge into each input of the core at each edge, from 20 ns before it to 1.4 us after, when the
* gates have long settled and the loop has come back within a few uV: a source's current is what
* it pushes out of its + node, here the outside net, into the core. Less the steady current that
* flows there between edges (pair B's gate current and the switches' junctions), read over the
* 0.4 us before the first edge
meas tran ifb0 avg i(vqfb) from=0.5u to=0.9u
meas tran iref0 avg i(vqref) from=0.5u to=0.9u
meas tran iinp0 avg i(vqinp) from=0.5u to=0.9u
meas tran iinn0 avg i(vqinn) from=0.5u to=0.9u
meas tran qfb_r integ i(vqfb) from=0.98u to=2.4u
meas tran qfb_f integ i(vqfb) from=2.98u to=4.4u
meas tran qref_r integ i(vqref) from=0.98u to=2.4u
meas tran qref_f integ i(vqref) from=2.98u to=4.4u
meas tran qinp_r integ i(vqinp) from=0.98u to=2.4u
meas tran qinp_f integ i(vqinp) from=2.98u to=4.4u
meas tran qinn_r integ i(vqinn) from=0.98u to=2.4u
meas tran qinn_f integ i(vqinn) from=2.98u to=4.4u
* FB against REF before the edges: C(GB) (FB - REF) also moves between them each edge, the
* switched gate capacitance that loads the tap; here it is C(GB) times this, far under the rest
meas tran fb_avg avg v(fb) from=0.5u to=0.9u
meas tran ref_avg avg v(ref) from=0.5u to=0.9u
let fb_ref_uv = 1e6*(fb_avg - ref_avg)
let chb_qfb_rise_fc = 1e15*(qfb_r - ifb0*1.42u)
let chb_qfb_fall_fc = 1e15*(qfb_f - ifb0*1.42u)
let chb_qref_rise_fc = 1e15*(qref_r - iref0*1.42u)
let chb_qref_fall_fc = 1e15*(qref_f - iref0*1.42u)
let cha_qinp_fc = 1e15*((qinp_r + qinp_f)/2 - iinp0*1.42u)
let cha_qinn_fc = 1e15*((qinn_r + qinn_f)/2 - iinn0*1.42u)
* what sets the offset is the net charge that reaches the tap over a chop period, so the mean of
* the two edges: 2 f_chop dq R at CLK 2 MHz (f_chop 31.25 kHz) into the tap's 17.5 kohm
let chb_qfb_fc = (chb_qfb_rise_fc + chb_qfb_fall_fc)/2
let chb_qref_fc = (chb_qref_rise_fc + chb_qref_fall_fc)/2
let chb_dq_fc = abs(chb_qfb_fc)
let chb_vos_2mhz_uv = 1e6*2*31.25e3*chb_qfb_fc*1e-15*17.5e3
* CH_A: the bridge's two 2.5 kohm sides alike, so the difference of INP's and INN's charge counts
let cha_dq_fc = abs(cha_qinp_fc - cha_qinn_fc)
let cha_vos_2mhz_uv = 1e6*2*31.25e3*(cha_qinp_fc - cha_qinn_fc)*1e-15*2.5e3
print chb_qfb_rise_fc chb_qfb_fall_fc chb_qref_rise_fc chb_qref_fall_fc fb_ref_uv
print chb_qfb_fc chb_qref_fc chb_dq_fc chb_vos_2mhz_uv cha_qinp_fc cha_qinn_fc cha_dq_fc cha_vos_2mhz_uv
.endc
.end
