shaper: full-scale residue error of vt_core in the error-feedback loop

* 1e14 ohm from every node to ground (10 fA at 1 V) lets the operating point converge
* at every corner; the hold nodes are floating by design. Hold voltages must be right to
* tens of uV, so the relative tolerance is 2e-5; KLU halves the run time.
* The time step is judged against trtol times reltol, and at trtol 7 the switching edges
* took most of the run. trtol = 50 keeps that product 7 times below ngspice's default,
* and the Newton tolerance, which sets the held voltages, stays at 2e-5. At trtol 100 a run
* at ff, 3.6 V, -40 C stopped with "timestep too small" at the start of a phase edge.
.option reltol=2e-5 klu rshunt=1e14 trtol=50
.param tk=15.625n

* SUPPLIES
Vdda vdda_src 0 {vdd}
XRdda vdda_src vdda 0 rppd w=10u l=0.5u
Vlog vlog_src 0 {vlogic}
XRlog vlog_src vlog 0 rppd w=10u l=0.5u

* DEVICE UNDER TEST
Xdut vdda 0 ibias ixc isc ires pha phan phb phbn phs phsn ph1 php phf phfn ph2 ph2n q qn vt_core
Xdn vdda vlog 0 q cmp vt_lsdn
XLq 0 cmp 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* HOLDER OUTPUT
* Into a dump until tick 24, while the first conversion's holder tracks, then into the I_X
* node. The dump is two NMOS diodes with a copy of I_REF, near the I_X node's level, so it
* takes a residue of either sign.
XSDa ires dmpg dmp vdda sg13_hv_pmos w=2u l=0.45u as=0.8p ad=0.8p ps=4.8u pd=4.8u
XSDb ires dmpgn iresm vdda sg13_hv_pmos w=2u l=0.45u as=0.8p ad=0.8p ps=4.8u pd=4.8u
XMdmp dmp dmp dmq 0 sg13_hv_nmos w=2u l=2u as=0.8p ad=0.8p ps=4.8u pd=4.8u
XMdmq dmq dmq 0 0 sg13_hv_nmos w=2u l=2u as=0.8p ad=0.8p ps=4.8u pd=4.8u
XPd0 pd0 pin vdda vdda sg13_hv_pmos w=10.15u l=10u as=4p ad=4p ps=21u pd=21u
XPd0c dmp pcb pd0 vdda sg13_hv_pmos w=8u l=1u as=3.2p ad=3.2p ps=16.8u pd=16.8u
Vdg dmpgs 0 pwl(0 0 {24*tk} 0 {24*tk+1n} {vdd})
Vdgn dmpgns 0 pwl(0 {vdd} {24*tk} {vdd} {24*tk+1n} 0)
XRdg dmpgs dmpg 0 rppd w=1u l=7u
XRdgn dmpgns dmpgn 0 rppd w=1u l=7u
Vires iresm ixn 0

* BIAS SINK FOR IBIAS
* 4 LSB sunk from the shaper's bias diode by a cascoded NMOS mirror
XRref vdda nref 0 rppd w=0.5u l=1100u
XNref nref nref 0 0 sg13_hv_nmos w=8u l=4u as=3.2p ad=3.2p ps=16.8u pd=16.8u
XNbi nbi nref 0 0 sg13_hv_nmos w=0.5u l=4u as=0.2p ad=0.2p ps=1.8u pd=1.8u
XNbc ibias ncas nbi 0 sg13_hv_nmos w=2u l=1u as=0.8p ad=0.8p ps=4.8u pd=4.8u
XNcb1 ncas ncas ncm 0 sg13_hv_nmos w=0.5u l=4u as=0.2p ad=0.2p ps=1.8u pd=1.8u
XNcb2 ncm nref 0 0 sg13_hv_nmos w=0.5u l=4u as=0.2p ad=0.2p ps=1.8u pd=1.8u
XRcb vdda ncas 0 rppd w=0.5u l=1880u

* TEST CURRENT MIRROR
XNpi pin nref 0 0 sg13_hv_nmos w=0.5u l=4u as=0.2p ad=0.2p ps=1.8u pd=1.8u
XPd pin pin vdda vdda sg13_hv_pmos w=2u l=10u as=0.8p ad=0.8p ps=4.8u pd=4.8u
XNpc pcb nref 0 0 sg13_hv_nmos w=0.5u l=4u as=0.2p ad=0.2p ps=1.8u pd=1.8u
XPc1 pcm pcm vdda vdda sg13_hv_pmos w=2u l=10u as=0.8p ad=0.8p ps=4.8u pd=4.8u
XPc2 pcb pcb pcm vdda sg13_hv_pmos w=0.5u l=10u as=0.2p ad=0.2p ps=1.8u pd=1.8u

* I_X: I_REF WITH STEPS OF 15 AND 1 LSB
XPx0 px0 pin vdda vdda sg13_hv_pmos w=10.15u l=10u as=4p ad=4p ps=21u pd=21u
XPx0c ixn pcb px0 vdda sg13_hv_pmos w=8u l=1u as=3.2p ad=3.2p ps=16.8u pd=16.8u
XPx15 px15 pin vdda vdda sg13_hv_pmos w=7.5u l=10u as=3p ad=3p ps=16u pd=16u
XPx15c ax15 pcb px15 vdda sg13_hv_pmos w=8u l=1u as=3.2p ad=3.2p ps=16.8u pd=16.8u
XSx15a ax15 a15n ixn vdda sg13_hv_pmos w=2u l=0.45u as=0.8p ad=0.8p ps=4.8u pd=4.8u
XSx15b ax15 a15 0 vdda sg13_hv_pmos w=2u l=0.45u as=0.8p ad=0.8p ps=4.8u pd=4.8u
XPx1 px1 pin vdda vdda sg13_hv_pmos w=0.5u l=13u as=0.2p ad=0.2p ps=1.8u pd=1.8u
XPx1c ax1 pcb px1 vdda sg13_hv_pmos w=2u l=1u as=0.8p ad=0.8p ps=4.8u pd=4.8u
XSx1a ax1 a1n ixn vdda sg13_hv_pmos w=1u l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u
XSx1b ax1 a1 0 vdda sg13_hv_pmos w=1u l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u

* I_SAR: I_REF WITH A STEP OF 15 LSB
XPs0 ps0 pin vdda vdda sg13_hv_pmos w=10.15u l=10u as=4p ad=4p ps=21u pd=21u
XPs0c isn pcb ps0 vdda sg13_hv_pmos w=8u l=1u as=3.2p ad=3.2p ps=16.8u pd=16.8u
XPs15 ps15 pin vdda vdda sg13_hv_pmos w=7.5u l=10u as=3p ad=3p ps=16u pd=16u
XPs15c as15 pcb ps15 vdda sg13_hv_pmos w=8u l=1u as=3.2p ad=3.2p ps=16.8u pd=16.8u
XSs15a as15 b15n isn vdda sg13_hv_pmos w=2u l=0.45u as=0.8p ad=0.8p ps=4.8u pd=4.8u
XSs15b as15 b15 0 vdda sg13_hv_pmos w=2u l=0.45u as=0.8p ad=0.8p ps=4.8u pd=4.8u

* INPUT AMMETERS
Vix ixn ixc 0
Visar isn isc 0
Cw1 ixn 0 20f ; wire load estimate
Cw2 isn 0 20f ; wire load estimate

* PHASES
* Logic-level PWL through kit buffers into vt_lsup. A short conversion of 32 ticks brings
* the samplers and the holder near their steady state; 80-tick conversions follow from
* tick 32 as vt_seq makes them (RES 17 ticks, cycles 1 to 3 of 16, cycle 4 of 15).
.param tr=1n
Vpha pad 0 pwl(0 {vlogic} {57*tk} {vlogic} {57*tk+tr} 0 {65*tk} 0 {65*tk+tr} {vlogic} {73*tk} {vlogic} {73*tk+tr} 0 {81*tk} 0 {81*tk+tr} {vlogic} {89*tk} {vlogic} {89*tk+tr} 0 {97*tk} 0 {97*tk+tr} {vlogic} {104*tk} {vlogic} {104*tk+tr} 0 {112*tk} 0 {112*tk+tr} {vlogic} {137*tk} {vlogic} {137*tk+tr} 0 {145*tk} 0 {145*tk+tr} {vlogic} {153*tk} {vlogic} {153*tk+tr} 0 {161*tk} 0 {161*tk+tr} {vlogic} {169*tk} {vlogic} {169*tk+tr} 0 {177*tk} 0 {177*tk+tr} {vlogic} {184*tk} {vlogic} {184*tk+tr} 0 {192*tk} 0 {192*tk+tr} {vlogic} {200*tk} {vlogic}) td={tk}
Vphb pbd 0 pwl(0 0 {61*tk} 0 {61*tk+tr} {vlogic} {63*tk} {vlogic} {63*tk+tr} 0 {77*tk} 0 {77*tk+tr} {vlogic} {79*tk} {vlogic} {79*tk+tr} 0 {93*tk} 0 {93*tk+tr} {vlogic} {95*tk} {vlogic} {95*tk+tr} 0 {108*tk} 0 {108*tk+tr} {vlogic} {110*tk} {vlogic} {110*tk+tr} 0 {141*tk} 0 {141*tk+tr} {vlogic} {143*tk} {vlogic} {143*tk+tr} 0 {157*tk} 0 {157*tk+tr} {vlogic} {159*tk} {vlogic} {159*tk+tr} 0 {173*tk} 0 {173*tk+tr} {vlogic} {175*tk} {vlogic} {175*tk+tr} 0 {188*tk} 0 {188*tk+tr} {vlogic} {190*tk} {vlogic} {190*tk+tr} 0 {200*tk} 0) td={tk}
Vphs psd 0 pwl(0 0 {1*tk} 0 {1*tk+tr} {vlogic} {7*tk} {vlogic} {7*tk+tr} 0 {33*tk} 0 {33*tk+tr} {vlogic} {39*tk} {vlogic} {39*tk+tr} 0 {113*tk} 0 {113*tk+tr} {vlogic} {119*tk} {vlogic} {119*tk+tr} 0 {193*tk} 0 {193*tk+tr} {vlogic} {199*tk} {vlogic} {199*tk+tr} 0 {200*tk} 0) td={tk}
Vph1 p1d 0 pwl(0 0 {1*tk} 0 {1*tk+tr} {vlogic} {6*tk} {vlogic} {6*tk+tr} 0 {33*tk} 0 {33*tk+tr} {vlogic} {38*tk} {vlogic} {38*tk+tr} 0 {113*tk} 0 {113*tk+tr} {vlogic} {118*tk} {vlogic} {118*tk+tr} 0 {193*tk} 0 {193*tk+tr} {vlogic} {198*tk} {vlogic} {198*tk+tr} 0 {200*tk} 0) td={tk}
Vphp ppd 0 pwl(0 0 {7*tk} 0 {7*tk+tr} {vlogic} {10*tk} {vlogic} {10*tk+tr} 0 {39*tk} 0 {39*tk+tr} {vlogic} {42*tk} {vlogic} {42*tk+tr} 0 {119*tk} 0 {119*tk+tr} {vlogic} {122*tk} {vlogic} {122*tk+tr} 0 {199*tk} 0 {199*tk+tr} {vlogic} {200*tk} {vlogic}) td={tk}
Vphf pfd 0 pwl(0 0 {10*tk} 0 {10*tk+tr} {vlogic} {15*tk} {vlogic} {15*tk+tr} 0 {42*tk} 0 {42*tk+tr} {vlogic} {47*tk} {vlogic} {47*tk+tr} 0 {122*tk} 0 {122*tk+tr} {vlogic} {127*tk} {vlogic} {127*tk+tr} 0 {200*tk} 0) td={tk}
Vph2 p2d 0 pwl(0 0 {16*tk} 0 {16*tk+tr} {vlogic} {31*tk} {vlogic} {31*tk+tr} 0 {48*tk} 0 {48*tk+tr} {vlogic} {111*tk} {vlogic} {111*tk+tr} 0 {128*tk} 0 {128*tk+tr} {vlogic} {191*tk} {vlogic} {191*tk+tr} 0 {200*tk} 0) td={tk}
Xba pal pad vlog 0 sg13g2_buf_2
Xbb pbl pbd vlog 0 sg13g2_buf_2
Xbs psl psd vlog 0 sg13g2_buf_2
Xb1 p1l p1d vlog 0 sg13g2_buf_2
Xbp ppl ppd vlog 0 sg13g2_buf_2
Xbf pfl pfd vlog 0 sg13g2_buf_2
Xb2 p2l p2d vlog 0 sg13g2_buf_2
Xua vlog vdda 0 pal pha phan vt_lsup
Xub vlog vdda 0 pbl phb phbn vt_lsup
Xus vlog vdda 0 psl phs phsn vt_lsup
Xu1 vlog vdda 0 p1l ph1 ph1n vt_lsup
Xup vlog vdda 0 ppl php phpn vt_lsup
Xuf vlog vdda 0 pfl phf phfn vt_lsup
Xu2 vlog vdda 0 p2l ph2 ph2n vt_lsup

* TEST SEQUENCE
* Conversion 1 (from tick 32) has I_X one LSB above I_SAR at code 0; conversion 2 (from
* tick 112) has both 15 LSB higher, at code 15. Steps come in cycle 4 of the conversion
* before, as the DAC's would.
.param s1={tk+17*tk} s2={tk+97*tk}
Va15 a15d 0 pwl(0 0 {s2} 0 {s2+tr} {vdd})
Va15n a15nd 0 pwl(0 {vdd} {s2} {vdd} {s2+tr} 0)
Va1 a1d 0 pwl(0 0 {s1} 0 {s1+tr} {vdd} {s2} {vdd} {s2+tr} 0)
Va1n a1nd 0 pwl(0 {vdd} {s1} {vdd} {s1+tr} 0 {s2} 0 {s2+tr} {vdd})
Vb15 b15d 0 pwl(0 0 {s2} 0 {s2+tr} {vdd})
Vb15n b15nd 0 pwl(0 {vdd} {s2} {vdd} {s2+tr} 0)
XR11 a15d a15 0 rppd w=1u l=7u
XR12 a15nd a15n 0 rppd w=1u l=7u
XR13 a1d a1 0 rppd w=1u l=7u
XR14 a1nd a1n 0 rppd w=1u l=7u
XR17 b15d b15 0 rppd w=1u l=7u
XR18 b15nd b15n 0 rppd w=1u l=7u

* INITIAL STATE
* The hold nodes and latches float at the operating point, which has every phase low.
.ic v(xdut.xshaper.gh)={vdd-0.75} v(xdut.xshaper.gx)=0.9 v(xdut.xshaper.gs)=0.9
+ v(xdut.xshaper.gp)={vdd-1} v(xdut.xshaper.gf)={vdd-0.75} v(xdut.xshaper.hc)={vdd-0.8}
+ v(xdut.xshaper.qf)=0 v(xdut.xshaper.qfn)={vdd} v(xdut.xshaper.qa)=0 v(xdut.xshaper.qan)={vdd}
+ v(xdut.xshaper.qh)=0 v(xdut.xshaper.qhb)={vdd} v(q)=0 v(qn)={vdd}

.control
save i(vix) i(visar) i(vires)
tran 2n 3.11u

* RESIDUES
* Currents are averaged over the last tick and a bit before ph1 falls, when the samplers
* take them; the holder holds its residue through that window of the next conversion.
let ok = 1
let mx = vector(3)
let ms = vector(3)
let mr = vector(3)
let n = 0
dowhile n lt 3
  let t1 = 15.625n * (1 + 32 + 80 * n + 4.8)
  let t2 = 15.625n * (1 + 32 + 80 * n + 5.95)
  let ax = -1
  let as = -1
  let ar = 1e30
  meas tran ax avg i(vix) from=$&t1 to=$&t2
  meas tran as avg i(visar) from=$&t1 to=$&t2
  meas tran ar avg i(vires) from=$&t1 to=$&t2
  if (ax lt 1e-7) | (as lt 1e-7) | (ar gt 1e29)
    let ok = 0
  end
  let mx[n] = ax
  let ms[n] = as
  let mr[n] = ar
  let n = n + 1
end
let lsb = (ms[1] - ms[0]) / 15
if (lsb lt 20n) | (lsb gt 200n)
  let ok = 0
end
if ok eq 1
  let r0 = mr[1]
  let x0 = mx[0]
  let s0 = ms[0]
  let r15 = mr[2]
  let x15 = mx[1]
  let s15 = ms[1]
  let lsb_na = 1e9 * lsb
  let res_0_lsb = (x0 - s0) / lsb
  let res_15_lsb = (x15 - s15) / lsb
  echo "raw residue 0 $&r0 $&x0 $&s0 $&lsb"
  echo "raw residue 15 $&r15 $&x15 $&s15 $&lsb"
  echo "lsb_na = $&lsb_na"
  echo "res_0_lsb = $&res_0_lsb"
  echo "res_15_lsb = $&res_15_lsb"
else
  echo "shaper: a measure failed or the LSB is out of range"
end
.endc
.end
