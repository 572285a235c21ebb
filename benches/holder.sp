holder: vt_core's reset conversions from a rail and residues at both ends of the linear range

* 1e14 ohm from every node to ground (10 fA at 1 V) lets the operating point converge
* at every corner; the hold nodes are floating by design. Hold voltages must be right to
* tens of uV, so the relative tolerance is 2e-5; KLU halves the run time.
* The time step is judged against trtol times reltol. The reset residue rose with trtol
* (by 0.002 LSB at 30 and 0.006 LSB at 100 against the default of 7), so it stays at 30.
.option reltol=2e-5 klu rshunt=1e14 trtol=30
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
Vires ires ixn 0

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

* I_X: I_REF WITH STEPS OF 1 AND 0.5 LSB
XPx0 px0 pin vdda vdda sg13_hv_pmos w=10.15u l=10u as=4p ad=4p ps=21u pd=21u
XPx0c ixn pcb px0 vdda sg13_hv_pmos w=8u l=1u as=3.2p ad=3.2p ps=16.8u pd=16.8u
XPxh pxh pin vdda vdda sg13_hv_pmos w=0.5u l=11u as=0.2p ad=0.2p ps=1.8u pd=1.8u
XPxhc axh pcb pxh vdda sg13_hv_pmos w=2u l=1u as=0.8p ad=0.8p ps=4.8u pd=4.8u
XSxha axh ahn ixn vdda sg13_hv_pmos w=1u l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u
XSxhb axh ah 0 vdda sg13_hv_pmos w=1u l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u
XPx1 px1 pin vdda vdda sg13_hv_pmos w=0.5u l=13u as=0.2p ad=0.2p ps=1.8u pd=1.8u
XPx1c ax1 pcb px1 vdda sg13_hv_pmos w=2u l=1u as=0.8p ad=0.8p ps=4.8u pd=4.8u
XSx1a ax1 a1n ixn vdda sg13_hv_pmos w=1u l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u
XSx1b ax1 a1 0 vdda sg13_hv_pmos w=1u l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u

* I_SAR: I_REF WITH STEPS OF 4 AND 0.5 LSB
XPs0 ps0 pin vdda vdda sg13_hv_pmos w=10.15u l=10u as=4p ad=4p ps=21u pd=21u
XPs0c isn pcb ps0 vdda sg13_hv_pmos w=8u l=1u as=3.2p ad=3.2p ps=16.8u pd=16.8u
XPs4 ps4 pin vdda vdda sg13_hv_pmos w=1.9u l=10u as=0.76p ad=0.76p ps=4.6u pd=4.6u
XPs4c as4 pcb ps4 vdda sg13_hv_pmos w=4u l=1u as=1.6p ad=1.6p ps=8.8u pd=8.8u
XSs4a as4 b4n isn vdda sg13_hv_pmos w=1u l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u
XSs4b as4 b4 0 vdda sg13_hv_pmos w=1u l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u
XPsh psh pin vdda vdda sg13_hv_pmos w=0.5u l=17u as=0.2p ad=0.2p ps=1.8u pd=1.8u
XPshc ash pcb psh vdda sg13_hv_pmos w=2u l=1u as=0.8p ad=0.8p ps=4.8u pd=4.8u
XSsha ash bhn isn vdda sg13_hv_pmos w=1u l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u
XSshb ash bh 0 vdda sg13_hv_pmos w=1u l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u

* INPUT AMMETERS
Vix ixn ixc 0
Visar isn isc 0
Cw1 ixn 0 20f ; wire load estimate
Cw2 isn 0 20f ; wire load estimate

* PHASES
* Logic-level PWL through kit buffers into vt_lsup, 80-tick conversions as vt_seq makes them
* (RES 17 ticks, cycles 1 to 3 of 16, cycle 4 of 15). Conversions 0 and 1 are reset conversions.
.param tr=1n
Vpha pad 0 pwl(0 {vlogic} {25*tk} {vlogic} {25*tk+tr} 0 {33*tk} 0 {33*tk+tr} {vlogic} {41*tk} {vlogic} {41*tk+tr} 0 {49*tk} 0 {49*tk+tr} {vlogic} {57*tk} {vlogic} {57*tk+tr} 0 {65*tk} 0 {65*tk+tr} {vlogic} {72*tk} {vlogic} {72*tk+tr} 0 {80*tk} 0 {80*tk+tr} {vlogic} {105*tk} {vlogic} {105*tk+tr} 0 {113*tk} 0 {113*tk+tr} {vlogic} {121*tk} {vlogic} {121*tk+tr} 0 {129*tk} 0 {129*tk+tr} {vlogic} {137*tk} {vlogic} {137*tk+tr} 0 {145*tk} 0 {145*tk+tr} {vlogic} {152*tk} {vlogic} {152*tk+tr} 0 {160*tk} 0 {160*tk+tr} {vlogic} {185*tk} {vlogic} {185*tk+tr} 0 {193*tk} 0 {193*tk+tr} {vlogic} {201*tk} {vlogic} {201*tk+tr} 0 {209*tk} 0 {209*tk+tr} {vlogic} {217*tk} {vlogic} {217*tk+tr} 0 {225*tk} 0 {225*tk+tr} {vlogic} {232*tk} {vlogic} {232*tk+tr} 0 {240*tk} 0 {240*tk+tr} {vlogic} {265*tk} {vlogic} {265*tk+tr} 0 {273*tk} 0 {273*tk+tr} {vlogic} {281*tk} {vlogic} {281*tk+tr} 0 {289*tk} 0 {289*tk+tr} {vlogic} {297*tk} {vlogic} {297*tk+tr} 0 {305*tk} 0 {305*tk+tr} {vlogic} {312*tk} {vlogic} {312*tk+tr} 0 {320*tk} 0 {320*tk+tr} {vlogic} {345*tk} {vlogic} {345*tk+tr} 0 {353*tk} 0 {353*tk+tr} {vlogic} {361*tk} {vlogic} {361*tk+tr} 0 {369*tk} 0 {369*tk+tr} {vlogic} {377*tk} {vlogic} {377*tk+tr} 0 {385*tk} 0 {385*tk+tr} {vlogic} {392*tk} {vlogic} {392*tk+tr} 0 {400*tk} 0 {400*tk+tr} {vlogic} {410*tk} {vlogic}) td={tk}
Vphb pbd 0 pwl(0 0 {29*tk} 0 {29*tk+tr} {vlogic} {31*tk} {vlogic} {31*tk+tr} 0 {45*tk} 0 {45*tk+tr} {vlogic} {47*tk} {vlogic} {47*tk+tr} 0 {61*tk} 0 {61*tk+tr} {vlogic} {63*tk} {vlogic} {63*tk+tr} 0 {76*tk} 0 {76*tk+tr} {vlogic} {78*tk} {vlogic} {78*tk+tr} 0 {109*tk} 0 {109*tk+tr} {vlogic} {111*tk} {vlogic} {111*tk+tr} 0 {125*tk} 0 {125*tk+tr} {vlogic} {127*tk} {vlogic} {127*tk+tr} 0 {141*tk} 0 {141*tk+tr} {vlogic} {143*tk} {vlogic} {143*tk+tr} 0 {156*tk} 0 {156*tk+tr} {vlogic} {158*tk} {vlogic} {158*tk+tr} 0 {189*tk} 0 {189*tk+tr} {vlogic} {191*tk} {vlogic} {191*tk+tr} 0 {205*tk} 0 {205*tk+tr} {vlogic} {207*tk} {vlogic} {207*tk+tr} 0 {221*tk} 0 {221*tk+tr} {vlogic} {223*tk} {vlogic} {223*tk+tr} 0 {236*tk} 0 {236*tk+tr} {vlogic} {238*tk} {vlogic} {238*tk+tr} 0 {269*tk} 0 {269*tk+tr} {vlogic} {271*tk} {vlogic} {271*tk+tr} 0 {285*tk} 0 {285*tk+tr} {vlogic} {287*tk} {vlogic} {287*tk+tr} 0 {301*tk} 0 {301*tk+tr} {vlogic} {303*tk} {vlogic} {303*tk+tr} 0 {316*tk} 0 {316*tk+tr} {vlogic} {318*tk} {vlogic} {318*tk+tr} 0 {349*tk} 0 {349*tk+tr} {vlogic} {351*tk} {vlogic} {351*tk+tr} 0 {365*tk} 0 {365*tk+tr} {vlogic} {367*tk} {vlogic} {367*tk+tr} 0 {381*tk} 0 {381*tk+tr} {vlogic} {383*tk} {vlogic} {383*tk+tr} 0 {396*tk} 0 {396*tk+tr} {vlogic} {398*tk} {vlogic} {398*tk+tr} 0 {410*tk} 0) td={tk}
Vphs psd 0 pwl(0 0 {161*tk} 0 {161*tk+tr} {vlogic} {167*tk} {vlogic} {167*tk+tr} 0 {241*tk} 0 {241*tk+tr} {vlogic} {247*tk} {vlogic} {247*tk+tr} 0 {321*tk} 0 {321*tk+tr} {vlogic} {327*tk} {vlogic} {327*tk+tr} 0 {401*tk} 0 {401*tk+tr} {vlogic} {407*tk} {vlogic} {407*tk+tr} 0 {410*tk} 0) td={tk}
Vph1 p1d 0 pwl(0 0 {1*tk} 0 {1*tk+tr} {vlogic} {6*tk} {vlogic} {6*tk+tr} 0 {81*tk} 0 {81*tk+tr} {vlogic} {86*tk} {vlogic} {86*tk+tr} 0 {161*tk} 0 {161*tk+tr} {vlogic} {166*tk} {vlogic} {166*tk+tr} 0 {241*tk} 0 {241*tk+tr} {vlogic} {246*tk} {vlogic} {246*tk+tr} 0 {321*tk} 0 {321*tk+tr} {vlogic} {326*tk} {vlogic} {326*tk+tr} 0 {401*tk} 0 {401*tk+tr} {vlogic} {406*tk} {vlogic} {406*tk+tr} 0 {410*tk} 0) td={tk}
Vphp ppd 0 pwl(0 0 {7*tk} 0 {7*tk+tr} {vlogic} {10*tk} {vlogic} {10*tk+tr} 0 {87*tk} 0 {87*tk+tr} {vlogic} {90*tk} {vlogic} {90*tk+tr} 0 {167*tk} 0 {167*tk+tr} {vlogic} {170*tk} {vlogic} {170*tk+tr} 0 {247*tk} 0 {247*tk+tr} {vlogic} {250*tk} {vlogic} {250*tk+tr} 0 {327*tk} 0 {327*tk+tr} {vlogic} {330*tk} {vlogic} {330*tk+tr} 0 {407*tk} 0 {407*tk+tr} {vlogic} {410*tk} {vlogic}) td={tk}
Vphf pfd 0 pwl(0 0 {10*tk} 0 {10*tk+tr} {vlogic} {15*tk} {vlogic} {15*tk+tr} 0 {90*tk} 0 {90*tk+tr} {vlogic} {95*tk} {vlogic} {95*tk+tr} 0 {170*tk} 0 {170*tk+tr} {vlogic} {175*tk} {vlogic} {175*tk+tr} 0 {250*tk} 0 {250*tk+tr} {vlogic} {255*tk} {vlogic} {255*tk+tr} 0 {330*tk} 0 {330*tk+tr} {vlogic} {335*tk} {vlogic} {335*tk+tr} 0 {410*tk} 0) td={tk}
Vph2 p2d 0 pwl(0 0 {16*tk} 0 {16*tk+tr} {vlogic} {79*tk} {vlogic} {79*tk+tr} 0 {96*tk} 0 {96*tk+tr} {vlogic} {159*tk} {vlogic} {159*tk+tr} 0 {176*tk} 0 {176*tk+tr} {vlogic} {239*tk} {vlogic} {239*tk+tr} 0 {256*tk} 0 {256*tk+tr} {vlogic} {319*tk} {vlogic} {319*tk+tr} 0 {336*tk} 0 {336*tk+tr} {vlogic} {399*tk} {vlogic} {399*tk+tr} 0 {410*tk} 0) td={tk}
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
* Conversion 2 has I_X about 1.9 LSB above I_SAR, conversion 3 one LSB more, so its residue
* passes +2.5 LSB; conversion 4 has I_SAR 4.5 LSB above I_X, so its residue passes -1.5 LSB.
* Conversion 5 keeps only the 4 LSB step, which sets the bench's LSB. All at code 0.
.param s1={tk+145*tk} s2={tk+225*tk} s3={tk+305*tk}
Va1 a1d 0 pwl(0 0 {s1} 0 {s1+tr} {vdd} {s3} {vdd} {s3+tr} 0)
Va1n a1nd 0 pwl(0 {vdd} {s1} {vdd} {s1+tr} 0 {s3} 0 {s3+tr} {vdd})
Vah ahd 0 pwl(0 0 {s1} 0 {s1+tr} {vdd} {s2} {vdd} {s2+tr} 0)
Vahn ahnd 0 pwl(0 {vdd} {s1} {vdd} {s1+tr} 0 {s2} 0 {s2+tr} {vdd})
Vb4 b4d 0 pwl(0 0 {s3} 0 {s3+tr} {vdd})
Vb4n b4nd 0 pwl(0 {vdd} {s3} {vdd} {s3+tr} 0)
Vbh bhd 0 pwl(0 0 {s3} 0 {s3+tr} {vdd} {s3+80*tk} {vdd} {s3+80*tk+tr} 0)
Vbhn bhnd 0 pwl(0 {vdd} {s3} {vdd} {s3+tr} 0 {s3+80*tk} 0 {s3+80*tk+tr} {vdd})
XR13 a1d a1 0 rppd w=1u l=7u
XR14 a1nd a1n 0 rppd w=1u l=7u
XR15 ahd ah 0 rppd w=1u l=7u
XR16 ahnd ahn 0 rppd w=1u l=7u
XR19 b4d b4 0 rppd w=1u l=7u
XR20 b4nd b4n 0 rppd w=1u l=7u
XR21 bhd bh 0 rppd w=1u l=7u
XR22 bhnd bhn 0 rppd w=1u l=7u

* INITIAL STATE
* Power-up: the holder, the samplers and the copiers start with their gates at the VSS
* rail, so the holder sources the limiter's whole current and both copiers are fully on.
* The latches float at the operating point.
.ic v(xdut.xshaper.gh)=0 v(xdut.xshaper.gx)=0 v(xdut.xshaper.gs)=0
+ v(xdut.xshaper.gp)=0 v(xdut.xshaper.gf)=0 v(xdut.xshaper.hc)={vdd-0.8}
+ v(xdut.xshaper.qf)=0 v(xdut.xshaper.qfn)={vdd} v(xdut.xshaper.qa)=0 v(xdut.xshaper.qan)={vdd}
+ v(xdut.xshaper.qh)={vdd} v(xdut.xshaper.qhb)=0 v(q)=0 v(qn)={vdd}

.control
save i(vix) i(visar) i(vires)
tran 2n 6.41u

* CONVERSIONS 0 TO 5
let ok = 1
let mx = vector(6)
let ms = vector(6)
let mr = vector(6)
let n = 0
dowhile n lt 6
  let t1 = 15.625n * (1 + 80 * n + 4.8)
  let t2 = 15.625n * (1 + 80 * n + 5.95)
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
let lsb = (ms[5] - ms[3]) / 4
if (lsb lt 20n) | (lsb gt 200n)
  let ok = 0
end

* The ends must be reached, or the range figure would judge a narrower range.
if ok eq 1
  if ((mx[3] - ms[3]) / lsb lt 2.5) | ((mx[4] - ms[4]) / lsb gt -1.5)
    let ok = 0
  end
end
if ok eq 1
  let lsb_na = 1e9 * lsb
  let reset_lsb = abs(mr[2]) / lsb
  let res_hi_lsb = (mx[3] - ms[3]) / lsb
  let res_lo_lsb = (mx[4] - ms[4]) / lsb
  let err_hi_lsb = abs(mr[4] - (mx[3] - ms[3])) / lsb
  let err_lo_lsb = abs(mr[5] - (mx[4] - ms[4])) / lsb
  let range_err_lsb = max(err_hi_lsb, err_lo_lsb)
  echo "lsb_na = $&lsb_na"
  echo "reset_lsb = $&reset_lsb"
  echo "res_hi_lsb = $&res_hi_lsb"
  echo "res_lo_lsb = $&res_lo_lsb"
  echo "err_hi_lsb = $&err_hi_lsb"
  echo "err_lo_lsb = $&err_lo_lsb"
  echo "range_err_lsb = $&range_err_lsb"
else
  echo "holder: a measure failed, the LSB is out of range or a residue missed its end of the range"
end
.endc
.end
