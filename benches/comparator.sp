Veetad comparator: decision time at 1/16 LSB

.include spice/veetad.spice

* The shaper's switch nodes float while its phases are low; 1 Tohm to ground on each
* node gives the operating point a path (about 1 pA, below the 4.6 nA test step).
.option rshunt=1e12

.param pos=1 tb=62.5n lstep=16u

* SUPPLIES
* Both supplies come through about 13 ohm of package and bond-wire resistance.
Vdda vdda_src 0 {vdd}
XRdda vdda_src vdda 0 rppd w=10u l=0.5u
Vdd vddl_src 0 {vlogic}
XRdd vddl_src vddl 0 rppd w=10u l=0.5u

* REFERENCE
* About 10 uA whatever the corner's supply, into an NMOS diode that every source copies
XRref vdda nref 0 rppd w=1u l={(vdd - 0.9) / 10u / 260 * 1u}
XMNref nref nref 0 0 sg13_hv_nmos w=10u l=2u as=5p ad=5p ps=21u pd=21u

* 2 uA into the PMOS reference stack
XMNp pstack nref 0 0 sg13_hv_nmos w=2u l=2u as=1p ad=1p ps=5u pd=5u
XMPr pref pref vdda vdda sg13_hv_pmos w=8u l=2u as=4p ad=4p ps=17u pd=17u
XMPrc pstack pstack pref vdda sg13_hv_pmos w=8u l=1u as=4p ad=4p ps=17u pd=17u

* 293 nA out of the core's bias diode, as vt_bgcore sinks it
XMNb ibias nref 0 0 sg13_hv_nmos w=0.5u l=3.4u as=0.25p ad=0.25p ps=2u pd=2u

* INPUT SOURCES
* cascoded copies of the PMOS reference, as vt_bgcore and vt_dac feed vt_core
XMPx cx pref vdda vdda sg13_hv_pmos w=8u l=2u as=4p ad=4p ps=17u pd=17u
XMPxc srcx pstack cx vdda sg13_hv_pmos w=8u l=1u as=4p ad=4p ps=17u pd=17u
Vmx srcx ix 0
XMPs cs pref vdda vdda sg13_hv_pmos w=8u l=2u as=4p ad=4p ps=17u pd=17u
XMPsc srcs pstack cs vdda sg13_hv_pmos w=8u l=1u as=4p ad=4p ps=17u pd=17u
Vms srcs isar 0

* 1/16 LSB step, switched to either input
* Its length is set by the calibration below, because a 1:435 copy is not exact.
XMPd srcd pref vdda vdda sg13_hv_pmos w=0.3u l={lstep} as=0.15p ad=0.15p ps=1.6u pd=1.6u
Vmd srcd stepd 0
XMSx ix selx stepd vdda sg13_hv_pmos w=0.5u l=0.45u as=0.25p ad=0.25p ps=2u pd=2u
XMSs isar sels stepd vdda sg13_hv_pmos w=0.5u l=0.45u as=0.25p ad=0.25p ps=2u pd=2u
Vselx gatex 0 pwl 0 {vdd * pos} 260n {vdd * pos} 261n {vdd * (1 - pos)}
Vsels gates 0 pwl 0 {vdd * (1 - pos)} 260n {vdd * (1 - pos)} 261n {vdd * pos}
XRselx gatex selx 0 rppd w=0.5u l=3.85u
XRsels gates sels 0 rppd w=0.5u l=3.85u

* PHASES
* Cycle 1 runs as vt_seq makes it and leaves q opposite to the decision that cycle 2
* measures. In cycle 2 phb rises tb after pha falls.
Vpa pas 0 pwl 0 {vlogic} 125n {vlogic} 125.5n 0 250n 0 250.5n {vlogic} 375n {vlogic} 375.5n 0
Vpb pbs 0 pwl 0 0 187.5n 0 188n {vlogic} 218.75n {vlogic} 219.25n 0
+ {375n + tb} 0 {375.5n + tb} {vlogic} {406.25n + tb} {vlogic} {406.75n + tb} 0
Vps pss 0 0
Xba pab pas vddl 0 sg13g2_buf_2
Xbb pbb pbs vddl 0 sg13g2_buf_2
Xbs psb pss vddl 0 sg13g2_buf_2
Xla vddl vdda 0 pab pha phan vt_lsup
Xlb vddl vdda 0 pbb phb phbn vt_lsup
Xls vddl vdda 0 psb phs phsn vt_lsup

* The shaper rests with its holder tracking, as in cycles 1 to 4.
Vp1 p1s 0 0
Vpp pps 0 0
Vpf pfs 0 0
Vp2 p2s 0 {vlogic}
Xb1 p1b p1s vddl 0 sg13g2_buf_2
Xbp ppb pps vddl 0 sg13g2_buf_2
Xbf pfb pfs vddl 0 sg13g2_buf_2
Xb2 p2b p2s vddl 0 sg13g2_buf_2
Xl1 vddl vdda 0 p1b ph1 ph1n vt_lsup
Xlp vddl vdda 0 ppb php phpn vt_lsup
Xlf vddl vdda 0 pfb phf phfn vt_lsup
Xl2 vddl vdda 0 p2b ph2 ph2n vt_lsup

* CORE
* ires goes into a diode like the ix input rather than into ix, so the holder's
* current does not move the 1/16 LSB test input.
Xcore vdda 0 ibias ix isar ires pha phan phb phbn phs phsn ph1 php phf phfn ph2 ph2n q qn vt_core
XMLr ires ires 0 0 sg13_hv_nmos w=2u l=2u as=1p ad=1p ps=5u pd=5u

* LOADS
Xdn vdda vddl 0 q qlogic vt_lsdn
XMLq 0 qlogic 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Start the output latch precharged and q opposite to cycle 1's decision.
.ic v(xcore.xcomp.xn)={vdd} v(xcore.xcomp.yn)={vdd} v(q)={vdd * pos} v(qn)={vdd * (1 - pos)}
* The shaper's hold nodes and drain latches float at the operating point.
.ic v(xcore.xshaper.gh)=0 v(xcore.xshaper.gx)=0.9 v(xcore.xshaper.gs)=0.9 v(xcore.xshaper.gp)={vdd-1}
+ v(xcore.xshaper.gf)={vdd-0.75} v(xcore.xshaper.hc)={vdd-0.8} v(xcore.xshaper.qf)=0 v(xcore.xshaper.qfn)={vdd}
+ v(xcore.xshaper.qa)=0 v(xcore.xshaper.qan)={vdd} v(xcore.xshaper.qh)={vdd} v(xcore.xshaper.qhb)=0

.control
* Every tran opens a new plot, so state that spans runs is kept in variables.

* STEP CALIBRATION
* The step current goes as 1/L; two passes land it within 1% of 4.58 nA. Each pass reads
* it at the end of a 20 ns transient, whose operating point starts from the .ic values:
* a bare op found no operating point at ss, wcs, 105 C.
let target = 73.3e-9 / 16
let lnow = 16e-6
let k = 0
set ok = 1
while k lt 3
  let step = -1
  let isar0 = -1
  tran 0.5n 20n
  meas tran step find i(vmd) at=20n
  meas tran isar0 find i(vms) at=20n
  let step = abs(step)
  let isar0 = abs(isar0)
  if (step lt 1e-10) | (step gt 1e-7)
    set ok = 0
  end
  if k lt 2
    let lnow = lnow * step / target
    alterparam lstep = $&lnow
    reset
  end
  let k = k + 1
end
if abs(step / target - 1) gt 0.02
  set ok = 0
end
let step = 1e9 * step
let isar0 = 1e6 * isar0
set stepna = $&step
set isarua = $&isar0

* DECISIONS OF BOTH SIGNS
* The largest time step is 0.2 ns (the fourth tran argument). At 0.05 ns the run took twice
* as long and the decision time moved by 0.04 ns.
set worst = 0
set ixmax = 0
set ixmin = 10
foreach sign 1 0
  alterparam pos = $sign
  alterparam tb = 62.5e-9
  reset
  tran 0.05n 500n 0 0.2n
  let half = v(vdda)[0] / 2
  let way = 2 * $sign - 1
  let split = way * (v(xcore.xcomp.a) - v(xcore.xcomp.b))
  let qside = way * (v(q) - half)
  let tpha = -1
  let tphb = -1
  let tnode = -1
  let qend = -1
  meas tran tpha when v(pha)=$&half fall=2
  meas tran tphb when v(phb)=$&half rise=2
  if (tpha gt 0) & (tphb gt 0)
    meas tran tnode when split=0.5 rise=1 from=$&tpha
    meas tran qend find qside at=495n
  end
  let ixtop = -1
  let ixlow = 10
  meas tran ixtop max v(ix) from=10n to=500n
  meas tran ixlow min v(ix) from=10n to=500n
  if ixtop gt $ixmax
    set ixmax = $&ixtop
  end
  if ixlow lt $ixmin
    set ixmin = $&ixlow
  end
  set line$sign = "raw decide $&way -1 -1"
  if (tnode gt 0) & (qend gt -1)
    * Second run with phb rising at the comparator pin when the input latch has decided,
    * so the figure holds the regeneration and the output latch's setup and delay.
    let tbnext = 62.5e-9 + tnode - tphb
    alterparam tb = $&tbnext
    reset
    tran 0.05n 500n 0 0.2n
    let half = v(vdda)[0] / 2
    let way = 2 * $sign - 1
    let qside = way * (v(q) - half)
    let tpha2 = -1
    let tq = -1
    let qend = -1
    meas tran tpha2 when v(pha)=$&half fall=2
    if tpha2 gt 0
      meas tran tq when qside=0 rise=1 from=$&tpha2
      meas tran qend find qside at=495n
    end
    let seconds = -1
    let high = (v(q)[length(v(q)) - 1] gt half)
    if (tpha2 gt 0) & (tq gt 0)
      let seconds = tq - tpha2
    end
    set line$sign = "raw decide $&way $&seconds $&high"
  end
end

* RAW DECISIONS
* benches/figures.tcl takes the worst of both signs; a wrong sign or a failed measure
* gives 999 there, and a missing line fails the figure.
if $ok gt 0
  echo $line1
  echo $line0
end
echo "step_na = $stepna"
echo "isar_ua = $isarua"
echo "ix_max_v = $ixmax"
echo "ix_min_v = $ixmin"
.endc
.end
