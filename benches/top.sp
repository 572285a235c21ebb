Veetad whole circuit: conversions at the corner temperature
* The conversion control runs in Icarus through d_cosim. Its outputs leave the digital
* domain through bridges and reach the macro through kit buffers on the logic supply.

.include spice/veetad.spice

* Codes need currents to about 1 nA in 2 uA, so reltol 1e-3 serves here and halves the run time.
* ngspice sets trtol to 1 when the deck holds XSPICE devices; xtrtol restores the default 7,
* which cut the run by a third with the same codes.
* The switched-current hold nodes float at the operating point while every phase is low.
* 1 Tohm from each node to ground gives them a path; it leaks about 1 pA a node.
.option reltol=1e-3 rshunt=1e12 klu xtrtol=7

.param tw4=1 tw3=0 tw2=0 tw1=0 tw0=0

* START
* ramp = 0 starts from the operating point. ramp = 1 starts as after power-up, with both
* supplies ramped from 0 V in 1 us and reset held until 20 us, for a process and temperature
* at which no operating point with the converter running can be found.
.param ramp=0
.csparam ramp={ramp}

* SUPPLIES
* Both supplies come through about 13 ohm of package and bond-wire resistance.
Vdda vdda_src 0 pwl(0 {vdd*(1-ramp)} 1u {vdd})
XRdda vdda_src vdda 0 rppd w=10u l=0.5u
Vdd vddl_src 0 pwl(0 {vlogic*(1-ramp)} 1u {vlogic})
XRdd vddl_src vddl 0 rppd w=10u l=0.5u

* CLOCK, RESET AND TRIM WORD
* The 64 MHz bench clock reaches only the logic, so it stays digital: an analog clock
* source put a breakpoint on each of its edges and tripled the run time.
aclk lo clk osc64
.model osc64 d_osc cntl_array=[-1 1] freq_array=[64e6 64e6] duty_cycle=0.5 init_phase=180
+ rise_delay=10p fall_delay=10p
* Runs stopped now and then with "timestep too small" (reported in Q1 of vt_bgcore) a
* nanosecond or two after a rising clock edge, where the co-simulated logic runs, with either
* solver, gear or trapezoidal integration and reltol 1e-3 or 1e-4. Vbkpt drives nothing; it
* only puts an analog breakpoint on every rising edge, so no step spans one. While reset
* holds the logic after a ramp, its outputs stand still, and the breakpoints start 1272
* clock periods later, just before reset is released.
Vbkpt bkpt 0 pulse(0 1 {10p+1272*15.625n*ramp} 1p 1p 15.623n 15.625n)
Vrst rst_src 0 pwl(0 0 {100n+19.9u*ramp} 0 {100.3n+19.9u*ramp} {vlogic})
Xrst rsta rst_src vddl 0 sg13g2_buf_2
Vlo lo 0 0
Vt4 tw4a 0 {tw4 * vlogic}
Vt3 tw3a 0 {tw3 * vlogic}
Vt2 tw2a 0 {tw2 * vlogic}
Vt1 tw1a 0 {tw1 * vlogic}
Vt0 tw0a 0 {tw0 * vlogic}

* CONVERSION CONTROL
ain [rsta cmp lo lo lo lo lo lo lo lo lo lo lo tw4a tw3a tw2a tw1a tw0a]
+ [rst_n cmpd o10 o9 o8 o7 o6 o5 o4 o3 o2 o1 o0 i4 i3 i2 i1 i0] toctl
.model toctl adc_bridge in_low='vlogic/2' in_high='vlogic/2' rise_delay=10p fall_delay=10p
actl [clk rst_n cmpd o10 o9 o8 o7 o6 o5 o4 o3 o2 o1 o0 i4 i3 i2 i1 i0]
+ [pha phb phs ph1 php phf ph2 d3 d2 d1 d0 t4 t3 t2 t1 t0 c3 c2 c1 c0
+  q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 dvalid over] ctl
.model ctl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/vt_ctrl.vvp"]
aout [pha phb phs ph1 php phf ph2 d3 d2 d1 d0 t4 t3 t2 t1 t0 c3 c2 c1 c0]
+ [pha_r phb_r phs_r ph1_r php_r phf_r ph2_r d3_r d2_r d1_r d0_r t4_r t3_r t2_r t1_r t0_r
+  c3_a c2_a c1_a c0_a] fromctl
.model fromctl dac_bridge out_low=0 out_high='vlogic' t_rise=0.3n t_fall=0.3n

* OUTPUT BUFFERS
* One kit buffer on the logic supply for each line that enters the macro.
Xbpha pha_b pha_r vddl 0 sg13g2_buf_2
Xbphb phb_b phb_r vddl 0 sg13g2_buf_2
Xbphs phs_b phs_r vddl 0 sg13g2_buf_2
Xbph1 ph1_b ph1_r vddl 0 sg13g2_buf_2
Xbphp php_b php_r vddl 0 sg13g2_buf_2
Xbphf phf_b phf_r vddl 0 sg13g2_buf_2
Xbph2 ph2_b ph2_r vddl 0 sg13g2_buf_2
Xbd3 d3_b d3_r vddl 0 sg13g2_buf_2
Xbd2 d2_b d2_r vddl 0 sg13g2_buf_2
Xbd1 d1_b d1_r vddl 0 sg13g2_buf_2
Xbd0 d0_b d0_r vddl 0 sg13g2_buf_2
Xbt4 t4_b t4_r vddl 0 sg13g2_buf_2
Xbt3 t3_b t3_r vddl 0 sg13g2_buf_2
Xbt2 t2_b t2_r vddl 0 sg13g2_buf_2
Xbt1 t1_b t1_r vddl 0 sg13g2_buf_2
Xbt0 t0_b t0_r vddl 0 sg13g2_buf_2

* MACRO
* Latches and hold nodes start in a defined state; conversions 1 and 2 are reset conversions.
.ic v(xdut.q)=0 v(xdut.qn)={vdd*(1-ramp)}
Xdut vdda vddl 0 pha_b phb_b phs_b ph1_b php_b phf_b ph2_b d3_b d2_b d1_b d0_b
+ t4_b t3_b t2_b t1_b t0_b cmp veetad
* wire load estimate of the decision line into the logic
Cwcmp cmp 0 5f

.control
save vdda vddl i(Vdda) xdut.pha_h xdut.phb_h ph1_b c3_a c2_a c1_a c0_a xdut.xbg.c1 xdut.xbg.c2 xdut.xbg.e2 xdut.xbg.c3
+ xdut.xbg.gbase
let tstop = 25.45u + 19.9u * ramp
tran 2n $&tstop

let vl = v(vddl)[length(v(vddl)) - 1] / 2
let vh = v(vdda)[length(v(vdda)) - 1] / 2
let kept = 16
let first = 5
let k = 1
let bad = 0

* CODES
* The code of a conversion is read at its RES cycle's ph1 falling edge. Conversions 1 and 2
* are reset conversions and 3 to 4 settle. Figures are made from these raw lines by
* benches/figures.tcl, which fails on a missing one.
while k lt first + kept
  let tk = -1
  meas tran tk when v(ph1_b)=$&vl fall=$&k
  if tk le 0
    let bad = 1
  end
  if (k ge first) & (bad eq 0)
    let b3 = -1
    let b0 = -1
    meas tran b3 find v(c3_a) at=$&tk
    meas tran b2 find v(c2_a) at=$&tk
    meas tran b1 find v(c1_a) at=$&tk
    meas tran b0 find v(c0_a) at=$&tk
    if (b3 lt 0) | (b0 lt 0)
      let bad = 1
    end
    let code = 8 * (b3 gt vl) + 4 * (b2 gt vl) + 2 * (b1 gt vl) + (b0 gt vl)
    if bad eq 0
      echo "raw conversion $&k $&code"
    end
  end
  if k eq first - 1
    let tstart = tk
  end
  let k = k + 1
end

if bad eq 0
  let tstop = tk
  let temperature = $temp
  meas tran iavg avg i(Vdda) from=$&tstart to=$&tstop
  echo "raw kept $&kept"
  echo "raw temperature_c $&temperature"
  echo "raw supply_a $&iavg"
end

* DECIDE WINDOW
* From pha falling to phb rising at the core's pins, after level shifting, in cycle 2 of conversion 5.
meas tran tfa when v(xdut.pha_h)=$&vh fall=18
meas tran trb when v(xdut.phb_h)=$&vh rise=18
if (tfa gt 0) & (trb gt tfa)
  let window_ns = 1e9 * (trb - tfa)
  echo "window_ns = $&window_ns"
end

* COLLECTOR-EMITTER VOLTAGES
* Q1, Q2 (over R1), the CTAT device Q3 and the cascode-gate replica QG, only from a transient
* that reached its end.
let tlast = time[length(time) - 1]
if tlast lt tstop - 10n
  echo "top: the transient stopped at $&tlast s"
  quit
end
let vq1 = v(xdut.xbg.c1)
let vq2 = v(xdut.xbg.c2) - v(xdut.xbg.e2)
let vq3 = v(xdut.xbg.c3)
let vqg = v(xdut.xbg.gbase)
let vce = vecmax(vq1)
if vecmax(vq2) gt vce
  let vce = vecmax(vq2)
end
if vecmax(vq3) gt vce
  let vce = vecmax(vq3)
end
if vecmax(vqg) gt vce
  let vce = vecmax(vqg)
end
echo "vce_max_v = $&vce"
.endc
.end
