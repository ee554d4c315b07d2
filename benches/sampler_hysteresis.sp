mt_strongarm hysteresis: the threshold after a large decision of each sign, early and main samplers on one integrator
.include ../build/netlist/mt_strongarm.spice
.include ../build/netlist/mt_srlatch.spice

* supply; clocks through 50 ohm with 50 ps edges
* early sampler rises at 250 ps, main at 500 ps, integrator reset low over [775, 1000)
Vdd vdd 0 {vdd}
Vcke ckeg 0 pulse(0 {vdd} 225p 50p 50p 450p 1n)
Rcke ckeg cke 50
Vckm ckmg 0 pulse(0 {vdd} 475p 50p 50p 450p 1n)
Rckm ckmg ckm 50
Vrst rstg 0 pulse(0 {vdd} 0 50p 50p 700p 1n)
Rrst rstg rstb 50
Vrsti rstig 0 pulse({vdd} 0 0 50p 50p 700p 1n)
Rrsti rstig rst 50

* integrator as the lane presents it: 200 fF MIM and 50 fF of wiring a side, a reset PMOS to VDD (own supply),
* and the integrating current as high-impedance sinks, so kickback charge stays on the nodes
XCip inp 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
XCin inn 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
Cwip inp 0 50f
Cwin inn 0 50f
Vddi vddi 0 {vdd}
XMrp inp rstb vddi vddi sky130_fd_pr__pfet_01v8 L=0.15 W=40 nf=8 ad=2.9 as=2.9 pd=24 ps=24 mult=1 m=1
XMrn inn rstb vddi vddi sky130_fd_pr__pfet_01v8 L=0.15 W=40 nf=8 ad=2.9 as=2.9 pd=24 ps=24 mult=1 m=1
* half-size dummies on the opposite clock take back the charge the resets let go, so no node rises above VDD
XMdp inp rst inp vddi sky130_fd_pr__pfet_01v8 L=0.15 W=20 nf=4 ad=1.45 as=1.45 pd=12 ps=12 mult=1 m=1
XMdn inn rst inn vddi sky130_fd_pr__pfet_01v8 L=0.15 W=20 nf=4 ad=1.45 as=1.45 pd=12 ps=12 mult=1 m=1

* common-mode current over [50, 250) (i1) and [250, 465) (i2); differential charge over [70, 200)
* (ae, seen by both samplers) and over [270, 440) (am, seen by the main sampler alone)
Vw1 w1 0 pulse(0 1 50p 10p 10p 190p 1n)
Vw2 w2 0 pulse(0 1 250p 10p 10p 205p 1n)
Vdw1 dw1 0 pulse(0 1 70p 10p 10p 120p 1n)
Vdw2 dw2 0 pulse(0 1 270p 10p 10p 150p 1n)
* cycle 0 decides -prev, cycle 1 +prev, cycle 2 is the test
Vh0 h0 0 pwl(0 1 0.9n 1 0.91n 0)
Vh1 h1 0 pwl(0 0 0.9n 0 0.91n 1 1.9n 1 1.91n 0)
Vh2 h2 0 pwl(0 0 1.9n 0 1.91n 1)
Vi1 i1 0 dc 0
Vi2 i2 0 dc 0
Vprev prev 0 dc 0.15
Vxe xe 0 dc 0
Vxm xm 0 dc 0
Bae ae 0 V = v(prev)*(v(h1) - v(h0)) + v(xe)*v(h2)
Bam am 0 V = v(xm)*v(h2)
* 1.6 mA per volt of differential over the window, about the emulator's capacitance over the window's length
Bip inp 0 I = v(i1)*v(w1) + v(i2)*v(w2) - 0.8m*(v(dw1)*v(ae) + v(dw2)*v(am))
Bin inn 0 I = v(i1)*v(w1) + v(i2)*v(w2) + 0.8m*(v(dw1)*v(ae) + v(dw2)*v(am))

* trim codes, static levels, one set a sampler
Vte0 te0 0 0
Vte1 te1 0 0
Vte2 te2 0 0
Vte3 te3 0 0
Vte4 te4 0 {vdd}
Vtm0 tm0 0 0
Vtm1 tm1 0 0
Vtm2 tm2 0 0
Vtm3 tm3 0 0
Vtm4 tm4 0 {vdd}

* the path's two samplers on the integrator, each with its SR latch
Xsae inp inn cke ep en te0 te1 te2 te3 te4 vdd 0 mt_strongarm
Xsam inp inn ckm mp mn tm0 tm1 tm2 tm3 tm4 vdd 0 mt_strongarm
Xsre ep en qe qeb vdd 0 mt_srlatch
Xsrm mp mn qm qmb vdd 0 mt_srlatch

* loads: two tap switch gates and 10 fF of wiring per sampler output; each latch output drives a tap's
* switch pair and a hold flop, taken as two tap switch gates and 10 fF of wiring
XMtep1 0 ep 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
XMtep2 0 ep 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
XMten1 0 en 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
XMten2 0 en 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
XMtmp1 0 mp 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
XMtmp2 0 mp 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
XMtmn1 0 mn 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
XMtmn2 0 mn 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
Cwep ep 0 10f
Cwen en 0 10f
Cwmp mp 0 10f
Cwmn mn 0 10f
XMlqe1 0 qe 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
XMlqe2 0 qe 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
XMlqeb1 0 qeb 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
XMlqeb2 0 qeb 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
XMlqm1 0 qm 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
XMlqm2 0 qm 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
XMlqmb1 0 qmb 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
XMlqmb2 0 qmb 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
Cwqe qe 0 10f
Cwqeb qeb 0 10f
Cwqm qm 0 10f
Cwqmb qmb 0 10f

.control
let supply = @vdd[dc]
let levels = vector(5)
let levels[0] = 1.0
let levels[1] = 1.2
let levels[2] = 1.35
let levels[3] = supply - 0.25
let levels[4] = supply - 0.1
* test cycle instants: clock edges start at 2.225 and 2.475 ns; decisions read at the sampler outputs before each reset
let worst = 0
let point = 0
let target = 0
let pass = 0
let cme = 0
let cmm = 0
let sgn = 0
let th_e = vector(2)
let th_m = vector(2)
let current1 = 0
let current2 = 0
let he = 0
let hm = 0
let kick_p = vector(2)
let who = 0
let low = 0
let high = 0
let mid = 0
let d_low = 0
let d_high = 0
let up = 0
let din = 0
let cme_v = 0
let cmm_v = 0
let kick_m = vector(2)
let ke = 0
let km = 0
let te = 0
let tm = 0
* thresholds lie within a few mV of zero (a nominal sampler and the emulator's own offset); the window only
* saves trials, the search checks it
let window = 0.012
let guess = 0
let phase = 0
let trial = 0
let wrong = 0
let taken_low = 0
let taken_high = 0
while point < 5
  let target = levels[point]
  * common-mode currents, corrected three times against the levels read at the instants
  let current1 = (supply - target)*0.33e-12/200e-12
  let current2 = 0
  alter vxe dc = 0
  alter vxm dc = 0
  alter vprev dc = 0
  let pass = 0
  while pass < 3
    alter vi1 dc = current1
    alter vi2 dc = current2
    tran 5p 3n
    let cmv = (v(inp) + v(inn))/2
    meas tran cme find cmv at=2.225n
    meas tran cmm find cmv at=2.475n
    let current1 = current1 + (cme - target)*0.33e-12/200e-12
    let current2 = current2 + (cmm - target)*0.33e-12/250e-12 - (cme - target)*0.33e-12/250e-12
    let pass = pass + 1
  end
  alter vi1 dc = current1
  alter vi2 dc = current2
  * One sampler at a time, on the first window alone, so both see one input shape. While the main sampler
  * is searched the early one's trim is at code 0, far from its threshold, so the early decision is firm
  * and quick and does not move the integrator while the main sampler decides.
  let who = 0
  while who < 2
    if who = 0
      alter vte4 dc = supply
    else
      alter vte4 dc = 0
    end
    let sgn = 0
    while sgn < 2
      alter vprev dc = 0.15*(1 - 2*sgn)
      alter vxm dc = 0
      * Bisection from [-200, 200] mV down to 0.2 mV. A trial outside [-window, window] is not run: it is
      * taken to decide as that side of the window gives. The last trial of each side, which the figure reads,
      * is run at the end if it was taken so; if it decides otherwise, the search starts again with every
      * trial run. So the trials, readings and figure are those of the plain bisection.
      let guess = 1
      let phase = 0
      let low = -0.2
      let high = 0.2
      let taken_low = 0
      let taken_high = 0
      * an unbracketed search keeps these, so its figure is large
      let d_low = -1
      let d_high = 1
      while phase < 3
        let trial = 0
        if phase = 0
          if high - low > 0.0002
            let mid = (low + high)/2
            let trial = 1
            if guess = 1 and mid >= window
              let high = mid
              let taken_high = 1
              let trial = 0
            end
            if guess = 1 and mid <= -window
              let low = mid
              let taken_low = 1
              let trial = 0
            end
          else
            let phase = 1
          end
        end
        if phase = 1
          if taken_high = 1
            let mid = high
            let trial = 1
          else
            let phase = 2
          end
        end
        if phase = 2
          if taken_low = 1
            let mid = low
            let trial = 1
          else
            let phase = 3
          end
        end
        if trial = 1
          alter vxe dc = mid
          tran 5p 3n
          let dif = v(inp) - v(inn)
          let cmv = (v(inp) + v(inn))/2
          meas tran din_e find dif at=2.225n
          meas tran din_m find dif at=2.475n
          meas tran cme find cmv at=2.225n
          meas tran cmm find cmv at=2.475n
          meas tran qe_v find v(ep) at=2.70n
          meas tran qeb_v find v(en) at=2.70n
          meas tran qm_v find v(mp) at=2.95n
          meas tran qmb_v find v(mn) at=2.95n
          if who = 0
            let up = qe_v - qeb_v
            let din = din_e
          else
            let up = qm_v - qmb_v
            let din = din_m
          end
          let wrong = 0
          if phase = 0
            if up > 0
              let high = mid
              let d_high = din
              let taken_high = 0
            else
              let low = mid
              let d_low = din
              let taken_low = 0
            end
          end
          if phase = 1
            if up > 0
              let d_high = din
              let taken_high = 0
            else
              let wrong = 1
            end
          end
          if phase = 2
            if up > 0
              let wrong = 1
            else
              let d_low = din
              let taken_low = 0
            end
          end
          if wrong = 1
            let guess = 0
            let phase = 0
            let low = -0.2
            let high = 0.2
            let taken_low = 0
            let taken_high = 0
            let d_low = -1
            let d_high = 1
          end
        end
      end
      if who = 0
        let th_e[sgn] = 500*(d_low + d_high)
        let cme_v = cme
      else
        let th_m[sgn] = 500*(d_low + d_high)
        let cmm_v = cmm
      end
      let sgn = sgn + 1
    end
    let who = who + 1
  end
  * the input that the samplers' resets leave on the integrator with no differential charge, after each
  * sign: read at the early instant with both trims at 16, at the main one with the early trim far
  alter vxe dc = 0
  alter vxm dc = 0
  let sgn = 0
  while sgn < 2
    alter vprev dc = 0.15*(1 - 2*sgn)
    alter vte4 dc = supply
    tran 5p 3n
    let dif = v(inp) - v(inn)
    meas tran din_e find dif at=2.225n
    let kick_p[sgn] = 1000*din_e
    alter vte4 dc = 0
    tran 5p 3n
    let dif = v(inp) - v(inn)
    meas tran din_m find dif at=2.475n
    let kick_m[sgn] = 1000*din_m
    let sgn = sgn + 1
  end
  alter vte4 dc = supply
  * th[0] follows a positive decision, th[1] a negative one; positive hysteresis favours repeating.
  * The sampler's own part is read at the node, the kickback part as the input it leaves; the figure is their sum.
  let he = (th_e[1] - th_e[0])/2
  let hm = (th_m[1] - th_m[0])/2
  let ke = (kick_p[0] - kick_p[1])/2
  let km = (kick_m[0] - kick_m[1])/2
  let te = he + ke
  let tm = hm + km
  let plus_e = th_e[0]
  let minus_e = th_e[1]
  let plus_m = th_m[0]
  let minus_m = th_m[1]
  echo "early sampler, common mode $&cme_v V at its instant:"
  echo "threshold_after_plus_mv = $&plus_e"
  echo "threshold_after_minus_mv = $&minus_e"
  echo "hysteresis_node_mv = $&he"
  echo "kickback_memory_mv = $&ke"
  echo "hysteresis_signed_mv = $&te"
  let he = abs(te)
  echo "hysteresis_mv = $&he"
  echo "main sampler, common mode $&cmm_v V at its instant:"
  echo "threshold_after_plus_mv = $&plus_m"
  echo "threshold_after_minus_mv = $&minus_m"
  echo "hysteresis_node_mv = $&hm"
  echo "kickback_memory_mv = $&km"
  echo "hysteresis_signed_mv = $&tm"
  let hm = abs(tm)
  echo "hysteresis_mv = $&hm"
  if he > worst
    let worst = he
  end
  if hm > worst
    let worst = hm
  end
  let point = point + 1
end
echo "hysteresis_worst_mv = $&worst"
.endc
.end
