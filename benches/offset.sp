Veetad comparator: input offset by a search on the differential input current

* The shaper's switch nodes float while its phases are low; 1 Tohm to ground on each
* node gives the operating point a path (about 1 pA). KLU runs this deck a fifth
* faster than the default solver, with the same figures to six digits.
* The figure comes from the trials' decisions and their input currents before pha falls,
* so the time step is judged loosely (trtol = 100) and the trials take steps of up to 1 ns.
* This cut a run by a fifth and moved the offset by at most 0.002 LSB in three samples.
.option rshunt=1e12 klu trtol=100

.param delta=0 vcm=1.3

* SUPPLIES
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

* DIFFERENTIAL TRIM
* A PMOS pair splits a 0.5 uA tail between the two inputs, so the sum of the input
* currents stays put while delta moves their difference.
XMPt tail pref vdda vdda sg13_hv_pmos w=2u l=2u as=1p ad=1p ps=5u pd=5u
XMTx srcx gtx tail vdda sg13_hv_pmos w=2u l=2u as=1p ad=1p ps=5u pd=5u
XMTs srcs gts tail vdda sg13_hv_pmos w=2u l=2u as=1p ad=1p ps=5u pd=5u
Vtx gtxs 0 {vcm - delta / 2}
Vts gtss 0 {vcm + delta / 2}
XRtx gtxs gtx 0 rppd w=0.5u l=3.85u
XRts gtss gts 0 rppd w=0.5u l=3.85u

* PHASES
* The run starts equalised; pha falls at 20 ns and phb samples 62.5 ns later.
Vpa pas 0 pwl 0 {vlogic} 20n {vlogic} 20.5n 0
Vpb pbs 0 pwl 0 0 82.5n 0 83n {vlogic} 113.75n {vlogic} 114.25n 0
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
* current does not move the input difference.
Xcore vdda 0 ibias ix isar ires pha phan phb phbn phs phsn ph1 php phf phfn ph2 ph2n q qn vt_core
XMLr ires ires 0 0 sg13_hv_nmos w=2u l=2u as=1p ad=1p ps=5u pd=5u

* LOADS
Xdn vdda vddl 0 q qlogic vt_lsdn
XMLq 0 qlogic 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ic v(q)=0 v(qn)={vdd}
.ic v(xcore.xshaper.gh)=0 v(xcore.xshaper.gx)=0.9 v(xcore.xshaper.gs)=0.9 v(xcore.xshaper.gp)={vdd-1}
+ v(xcore.xshaper.gf)={vdd-0.75} v(xcore.xshaper.hc)={vdd-0.8} v(xcore.xshaper.qf)=0 v(xcore.xshaper.qfn)={vdd}
+ v(xcore.xshaper.qa)=0 v(xcore.xshaper.qan)={vdd} v(xcore.xshaper.qh)={vdd} v(xcore.xshaper.qhb)=0

.control
* Vectors made before the first analysis sit in the const plot and keep their values
* from run to run; each run's measures belong to its own plot.

* SEARCH SETTINGS
* The LSB is the DAC's at tt. A delta of wide (in V) reaches about 4 LSB either way;
* quarter and fine are in LSB.
let lsb = 73.3e-9
let wide = 0.1
let quarter = 0.25
let fine = 0.02
let bad = 0
let found = 0
let stage = 0
let side = 0
let pairs = 0
let dspan = 0
let tlate = 0
let tstop = 0
let dtry = 0
let dcentre = 0
let dhalf = 0
let dlow = 0
let dhigh = 0
let ilow = 0
let ihigh = 0
let mlow = 0
let mhigh = 0
let declow = -1
let dechigh = -1
let choice = -1

* ESTIMATE
* The latch split stays proportional to the input difference over several LSB 10 ns
* after pha falls, and within a quarter LSB 20 ns after it. Two short runs either side
* of the estimate at each of those give the flip point.
while (stage lt 2) & (bad eq 0)
  if stage eq 0
    let dspan = wide
    let tlate = 10n
    let tstop = 35n
  else
    let dspan = quarter * lsb * (dhigh - dlow) / (ihigh - ilow)
    let tlate = 20n
    let tstop = 45n
  end
  let side = 0
  while side lt 2
    let dtry = dcentre + (2 * side - 1) * dspan
    alterparam delta = $&dtry
    reset
    tran 0.5n $&tstop
    let half = v(vdda)[0] / 2
    let split = v(xcore.xcomp.a) - v(xcore.xcomp.b)
    let dix = i(vmx) - i(vms)
    let tfall = -1
    let ipoint = 1
    let mpoint = 1e30
    meas tran tfall when v(pha)=$&half fall=1
    if tfall gt 0
      let tbefore = tfall - 10n
      let tsplit = tfall + tlate
      meas tran ipoint avg dix from=$&tbefore to=$&tfall
      meas tran mpoint find split at=$&tsplit
    end
    if (ipoint eq 1) | (mpoint eq 1e30)
      let bad = 1
    end
    echo "raw estimate $&dtry $&ipoint $&mpoint"
    if side eq 0
      let dlow = dtry
      let ilow = ipoint
      let mlow = mpoint
    else
      let dhigh = dtry
      let ihigh = ipoint
      let mhigh = mpoint
    end
    let side = side + 1
  end
  if (bad eq 0) & (mhigh gt mlow) & (ihigh gt ilow)
    let dcentre = dlow - mlow * (dhigh - dlow) / (mhigh - mlow)
    let dhalf = fine * lsb * (dhigh - dlow) / (ihigh - ilow)
  else
    let bad = 1
  end
  let stage = stage + 1
end

* DECISIONS AROUND THE ESTIMATE
* Each pair sits fine LSB either side of the estimate and runs through phb to q. A pair
* that decides the same way twice moves the estimate along the split 20 ns after pha,
* by at least its own width.
while (pairs lt 4) & (found eq 0) & (bad eq 0)
  let side = 0
  while side lt 2
    let dtry = dcentre + (2 * side - 1) * dhalf
    alterparam delta = $&dtry
    reset
    tran 0.2n 100n 0 1n
    let half = v(vdda)[0] / 2
    let split = v(xcore.xcomp.a) - v(xcore.xcomp.b)
    let dix = i(vmx) - i(vms)
    let tfall = -1
    let trise = -1
    let ipoint = 1
    let mpoint = 1e30
    let qend = -10
    let xlow = -10
    let ylow = -10
    meas tran tfall when v(pha)=$&half fall=1
    meas tran trise when v(phb)=$&half rise=1
    if (tfall gt 0) & (trise gt tfall)
      let tbefore = tfall - 10n
      let tsplit = tfall + 20n
      meas tran ipoint avg dix from=$&tbefore to=$&tfall
      meas tran ixavg avg i(vmx) from=$&tbefore to=$&tfall
      meas tran mpoint find split at=$&tsplit
      meas tran qend find v(q) at=99.5n
      meas tran xlow min v(xcore.xcomp.xn) from=$&trise to=99.5n
      meas tran ylow min v(xcore.xcomp.yn) from=$&trise to=99.5n
    end

    * q must agree with the output latch node that fell, or the decision is unresolved.
    let choice = -1
    if (qend gt half) & (xlow gt -1) & (xlow lt half) & (ylow gt half)
      let choice = 1
    end
    if (qend gt -1) & (qend lt half) & (ylow gt -1) & (ylow lt half) & (xlow gt half)
      let choice = 0
    end
    if (ipoint eq 1) | (mpoint eq 1e30)
      let choice = -1
    end
    if choice lt 0
      let bad = 1
    end
    echo "raw trial $&ipoint $&choice"
    if side eq 0
      let dlow = dtry
      let mlow = mpoint
      let declow = choice
    else
      let dhigh = dtry
      let mhigh = mpoint
      let dechigh = choice
    end
    let side = side + 1
  end

  if (bad eq 0) & (declow eq 0) & (dechigh eq 1)
    let found = 1
  end
  if (bad eq 0) & (found eq 0) & (declow ne dechigh)
    let bad = 1
  end
  if (bad eq 0) & (found eq 0) & (mhigh le mlow)
    let bad = 1
  end
  if (bad eq 0) & (found eq 0)
    let dcentre = dlow - mlow * (dhigh - dlow) / (mhigh - mlow)
    if (declow eq 1) & (dcentre gt dlow - dhalf)
      let dcentre = dlow - dhalf
    end
    if (declow eq 0) & (dcentre lt dhigh + dhalf)
      let dcentre = dhigh + dhalf
    end
  end
  let pairs = pairs + 1
end

* RAW RESULT
* benches/figures.tcl takes the flip point from the trial lines and fails without a
* bracket of both decisions.
echo "raw lsb_a $&lsb"
if found eq 0
  echo "offset search: no bracket after $&pairs pairs"
else
  let inua = 1e6 * ixavg
  echo "input_ua = $&inua"
end
.endc
.end
