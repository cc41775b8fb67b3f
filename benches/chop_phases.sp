yelta chop phases: input offset of the chopped channel with the chopper held in each phase, and the chopper switches' drops

* the phase: PH held by a DC source, 0 (phase 1) and then VDD (phase 2); no logic acts in a DC run
.param phase2=0

* supply
vdd vdd 0 {vdd}

* bridge balanced; vin nulls OUT - REF (differential input 2 vin), as in benches/offset_chord.sp
vbr vbr 0 {vdd}
rb1 vbr bp 5k
rb2 bp 0 5k
rb3 vbr bn 5k
rb4 bn 0 5k
vin inp bp dc 0
ein inn bn inp bp -1

* reference, bias, normal mode
vref refs 0 {vdd/2}
rref refs ref 50
ibias 0 ibias 5u
rbias ibias 0 10meg
vtm tms 0 0
rtm tms tm 1k
* enabled: EN follows VDD through 1 kohm, from a source of its own
een ens 0 vdd 0 1
ren ens en 1k
vph ph 0 dc {phase2*vdd}

* loads
xcl out 0 cap_cmim w=36.5u l=36.5u
rtest test 0 1g
ctest test 0 10p

* yelta_chop without its sequencer (yelta_chop_channel, as yelta_chop instantiates it), PH from vph
xchannel vdd 0 inp inn ref ibias tm en out test eni ph yelta_chop_channel

* solver start as in benches/offset.sp: NB at a diode's VGS, gmin stepping first, so that a cold
* start cannot reach the false point with NB run away (doc/failures.rst)
.nodeset v(xchannel.nb)=0.35
* the drivers' gates at their levels in the phase held, so the solve starts with the right
* switches on (no latch of theirs has a second state at DC: PH sets every gate)
.nodeset v(xchannel.xcore.xdda.a1)={vdd*(1-phase2)} v(xchannel.xcore.xdda.a1b)={vdd*phase2}
+ v(xchannel.xcore.xdda.a2)={vdd*phase2} v(xchannel.xcore.xdda.a2b)={vdd*(1-phase2)}
+ v(xchannel.xcore.xdda.b1)={vdd*(1-phase2)} v(xchannel.xcore.xdda.b1b)={vdd*phase2}
+ v(xchannel.xcore.xdda.b2)={vdd*phase2} v(xchannel.xcore.xdda.b2b)={vdd*(1-phase2)}
+ v(xchannel.xcore.xdda.n1)={vdd*(1-phase2)} v(xchannel.xcore.xdda.n1b)={vdd*phase2}
+ v(xchannel.xcore.xdda.n2)={vdd*phase2} v(xchannel.xcore.xdda.n2b)={vdd*(1-phase2)}
+ v(xchannel.xcore.xdda.p1)={vdd*(1-phase2)} v(xchannel.xcore.xdda.p1b)={vdd*phase2}
+ v(xchannel.xcore.xdda.p2)={vdd*phase2} v(xchannel.xcore.xdda.p2b)={vdd*(1-phase2)}
.option reltol=1e-6 vntol=1e-10 noopiter
.control
save v(out) v(ref) v(inp) v(inn)
+ v(xchannel.xcore.xdda.d1) v(xchannel.xcore.o1) v(xchannel.xcore.xdda.l1) v(xchannel.xcore.xdda.l2) v(xchannel.xcore.xdda.p3)
+ v(xchannel.xcore.xdda.p4) v(xchannel.xcore.xdda.sa) v(xchannel.xcore.xdda.sb)

* in each phase: the null of OUT - REF by the chord of offset_chord's grid (1 mV steps of vin,
* first over +-1 mV, then +-4 mV), and at the null the drop of each switch that is on (10 uA in
* each) and the input devices' least VDS
set failed = 0
foreach ph 1 2
  if $ph = 1
    alterparam phase2=0
  else
    alterparam phase2=1
  end
  reset
  set found = 0
  foreach half 1 4
    if $found = 0
      let lo = -$half*1e-3
      let hi = $half*1e-3
      dc vin $&lo $&hi 1m
      let vdiff = v(inp) - v(inn)
      let vout = v(out) - v(ref)
      let n = length(vout) - 1
      let k = 0
      while k < n
        if vout[k]*vout[k+1] <= 0
          let f = -vout[k]/(vout[k+1] - vout[k])
          let vnull = vdiff[k] + f*(vdiff[k+1] - vdiff[k])
          let fig = -1e6*vnull
          echo vos_ph{$ph}_uv = $&fig
          set vos_{$ph} = $&fig
          * the node voltages at the null, by the same chord
          let d1 = v(xchannel.xcore.xdda.d1)[k] + f*(v(xchannel.xcore.xdda.d1)[k+1] - v(xchannel.xcore.xdda.d1)[k])
          let o1 = v(xchannel.xcore.o1)[k] + f*(v(xchannel.xcore.o1)[k+1] - v(xchannel.xcore.o1)[k])
          let l1 = v(xchannel.xcore.xdda.l1)[k] + f*(v(xchannel.xcore.xdda.l1)[k+1] - v(xchannel.xcore.xdda.l1)[k])
          let l2 = v(xchannel.xcore.xdda.l2)[k] + f*(v(xchannel.xcore.xdda.l2)[k+1] - v(xchannel.xcore.xdda.l2)[k])
          let p3 = v(xchannel.xcore.xdda.p3)[k] + f*(v(xchannel.xcore.xdda.p3)[k+1] - v(xchannel.xcore.xdda.p3)[k])
          let p4 = v(xchannel.xcore.xdda.p4)[k] + f*(v(xchannel.xcore.xdda.p4)[k+1] - v(xchannel.xcore.xdda.p4)[k])
          let sa = v(xchannel.xcore.xdda.sa)[k] + f*(v(xchannel.xcore.xdda.sa)[k+1] - v(xchannel.xcore.xdda.sa)[k])
          let sb = v(xchannel.xcore.xdda.sb)[k] + f*(v(xchannel.xcore.xdda.sb)[k+1] - v(xchannel.xcore.xdda.sb)[k])
          * phase 1: L1 to D1, L2 to O1, P3 to D1, P4 to O1; phase 2 the other way
          if $ph = 1
            let dn1 = d1 - l1
            let dn2 = o1 - l2
            let dp1 = p3 - d1
            let dp2 = p4 - o1
          else
            let dn1 = o1 - l1
            let dn2 = d1 - l2
            let dp1 = p3 - o1
            let dp2 = p4 - d1
          end
          let fig = 1000*(dn1 + (dn2 - dn1)*(dn2 gt dn1))
          echo drop_chn_ph{$ph}_mv = $&fig
          set dropn_{$ph} = $&fig
          let fig = 1000*(dp1 + (dp2 - dp1)*(dp2 gt dp1))
          echo drop_chp_ph{$ph}_mv = $&fig
          set dropp_{$ph} = $&fig
          let lline = l1 - (l1 - l2)*(l2 lt l1)
          let shigh = sa + (sb - sa)*(sb gt sa)
          let fig = 1000*(lline - shigh)
          echo vds_in_ph{$ph}_mv = $&fig
          let fig = 1000*(o1 - d1)
          echo o1_d1_ph{$ph}_mv = $&fig
          set found = 1
          let k = n
        end
        let k = k + 1
      end
    end
  end
  if $found = 0
    echo "error: no null of OUT - REF within +-8 mV at the input in phase $ph"
    set failed = 1
  end
end

* the chopped channel's offset is the mean of the two phases' (each holds half of every chop
* period); their half difference is what chopping moves to f_chop, mostly the first stage's offset
if $failed = 0
  let vos_mean_uv = ($vos_1 + $vos_2)/2
  let vos_mean_abs_uv = abs(vos_mean_uv)
  let vos_chopped_uv = ($vos_1 - $vos_2)/2
  let dn1 = $dropn_1
  let dn2 = $dropn_2
  let drop_chn_mv = dn1 + (dn2 - dn1)*(dn2 gt dn1)
  let dp1 = $dropp_1
  let dp2 = $dropp_2
  let drop_chp_mv = dp1 + (dp2 - dp1)*(dp2 gt dp1)
  print vos_mean_uv vos_mean_abs_uv vos_chopped_uv drop_chn_mv drop_chp_mv
end
.endc
.end
