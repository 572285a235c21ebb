shaper: residue error of vt_core in the error-feedback loop

.param tk=15.625n tc={80*tk}
.param ghinit=0

* SUPPLY
Vdda vdda 0 {vdd}

* DEVICE UNDER TEST
* ires returns to the ix node through its ammeter, as at the top level
.include spice/veetad.spice
Xdut vdda 0 ibias ixc isc ires pha phan phb phbn phs phsn ph1 ph1n php phpn phf phfn ph2 ph2n q qn vt_core
Vires ires ixn 0
Xdn vdda vlog 0 q cmp vt_lsdn

* BIAS SINK FOR IBIAS
* 4 LSB reference sunk from the shaper diode by a cascoded NMOS mirror
XRref vdda nref 0 rppd w=0.5u l=1100u
XNref nref nref 0 0 sg13_hv_nmos w=8u l=4u as=3.2p ad=3.2p ps=16.8u pd=16.8u
XNbi nbi nref 0 0 sg13_hv_nmos w=0.5u l=4u as=0.2p ad=0.2p ps=1.8u pd=1.8u
XNbc ibias ncas nbi 0 sg13_hv_nmos w=2u l=1u as=0.8p ad=0.8p ps=4.8u pd=4.8u
XNcb1 ncas ncas ncm 0 sg13_hv_nmos w=0.5u l=4u as=0.2p ad=0.2p ps=1.8u pd=1.8u
XNcb2 ncm nref 0 0 sg13_hv_nmos w=0.5u l=4u as=0.2p ad=0.2p ps=1.8u pd=1.8u
XRcb vdda ncas 0 rppd w=0.5u l=1880u

* TEST CURRENT MIRROR
* PMOS diode at the same 4 LSB; outputs are cascoded and scaled by width
XNpi pin nref 0 0 sg13_hv_nmos w=0.5u l=4u as=0.2p ad=0.2p ps=1.8u pd=1.8u
XPd pin pin vdda vdda sg13_hv_pmos w=2u l=10u as=0.8p ad=0.8p ps=4.8u pd=4.8u
XNpc pcb nref 0 0 sg13_hv_nmos w=0.5u l=4u as=0.2p ad=0.2p ps=1.8u pd=1.8u
XPc1 pcm pcm vdda vdda sg13_hv_pmos w=2u l=10u as=0.8p ad=0.8p ps=4.8u pd=4.8u
XPc2 pcb pcb pcm vdda sg13_hv_pmos w=0.5u l=10u as=0.2p ad=0.2p ps=1.8u pd=1.8u

* I_PTAT AT I_REF, WITH STEPS OF 15, 1 AND 0.5 LSB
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
XPxh pxh pin vdda vdda sg13_hv_pmos w=0.5u l=17u as=0.2p ad=0.2p ps=1.8u pd=1.8u
XPxhc axh pcb pxh vdda sg13_hv_pmos w=2u l=1u as=0.8p ad=0.8p ps=4.8u pd=4.8u
XSxha axh ahn ixn vdda sg13_hv_pmos w=1u l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u
XSxhb axh ah 0 vdda sg13_hv_pmos w=1u l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u

* I_SAR AT I_REF, WITH STEPS OF 15 AND 4 LSB
XPs0 ps0 pin vdda vdda sg13_hv_pmos w=10.15u l=10u as=4p ad=4p ps=21u pd=21u
XPs0c isn pcb ps0 vdda sg13_hv_pmos w=8u l=1u as=3.2p ad=3.2p ps=16.8u pd=16.8u
XPs15 ps15 pin vdda vdda sg13_hv_pmos w=7.5u l=10u as=3p ad=3p ps=16u pd=16u
XPs15c as15 pcb ps15 vdda sg13_hv_pmos w=8u l=1u as=3.2p ad=3.2p ps=16.8u pd=16.8u
XSs15a as15 b15n isn vdda sg13_hv_pmos w=2u l=0.45u as=0.8p ad=0.8p ps=4.8u pd=4.8u
XSs15b as15 b15 0 vdda sg13_hv_pmos w=2u l=0.45u as=0.8p ad=0.8p ps=4.8u pd=4.8u
XPs4 ps4 pin vdda vdda sg13_hv_pmos w=1.9u l=10u as=0.76p ad=0.76p ps=4.6u pd=4.6u
XPs4c as4 pcb ps4 vdda sg13_hv_pmos w=4u l=1u as=1.6p ad=1.6p ps=8.8u pd=8.8u
XSs4a as4 b4n isn vdda sg13_hv_pmos w=1u l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u
XSs4b as4 b4 0 vdda sg13_hv_pmos w=1u l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u

* INPUT AMMETERS
Vix ixn ixc 0
Visar isn isc 0
Cw1 ixn 0 20f ; wire load estimate
Cw2 isn 0 20f ; wire load estimate

* PHASES
* Logic-level PWL through kit buffers into vt_lsup, repeated every conversion.
* Frame tick 0 is RES tick 0 (t = tk); 16-79 are cycles 1 to 4 of the next conversion.
* phs starts one conversion late, so conversion 0 is a reset conversion.
.param tr=1n
Vlog vlog 0 {vlogic}
Vpha pad 0 pwl(0 0 {tr} {vlogic} {24*tk} {vlogic} {24*tk+tr} 0 {32*tk} 0 {32*tk+tr} {vlogic}
+ {40*tk} {vlogic} {40*tk+tr} 0 {48*tk} 0 {48*tk+tr} {vlogic} {56*tk} {vlogic} {56*tk+tr} 0
+ {64*tk} 0 {64*tk+tr} {vlogic} {72*tk} {vlogic} {72*tk+tr} 0 {80*tk} 0) td={tk} r=0
Vphb pbd 0 pwl(0 0 {28*tk} 0 {28*tk+tr} {vlogic} {30*tk} {vlogic} {30*tk+tr} 0 {44*tk} 0 {44*tk+tr} {vlogic}
+ {46*tk} {vlogic} {46*tk+tr} 0 {60*tk} 0 {60*tk+tr} {vlogic} {62*tk} {vlogic} {62*tk+tr} 0 {76*tk} 0
+ {76*tk+tr} {vlogic} {78*tk} {vlogic} {78*tk+tr} 0 {80*tk} 0) td={tk} r=0
Vphs psd 0 pwl(0 0 {tr} {vlogic} {9*tk} {vlogic} {9*tk+tr} 0 {80*tk} 0) td={tk+tc} r=0
Vph1 p1d 0 pwl(0 0 {tr} {vlogic} {8*tk} {vlogic} {8*tk+tr} 0 {80*tk} 0) td={tk} r=0
Vphp ppd 0 pwl(0 0 {10*tk} 0 {10*tk+tr} {vlogic} {14*tk} {vlogic} {14*tk+tr} 0 {80*tk} 0) td={tk} r=0
Vphf pfd 0 0
Vph2 p2d 0 pwl(0 0 {15*tk} 0 {15*tk+tr} {vlogic} {79*tk} {vlogic} {79*tk+tr} 0 {80*tk} 0) td={tk} r=0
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
* steps change at cycle 4 of each conversion (tick 0 at k*tc - 15*tk)
* conversion 1: +1, 2: +15 and +15, 3: +1.5, 4: +4 on I_SAR, 5: +1.5
.param s1={1*tc-15*tk} s2={2*tc-15*tk} s3={3*tc-15*tk} s4={4*tc-15*tk} s5={5*tc-15*tk} s6={6*tc-15*tk}
Va15 a15d 0 pwl(0 0 {s2} 0 {s2+tr} {vdd} {s3} {vdd} {s3+tr} 0)
Va15n a15nd 0 pwl(0 {vdd} {s2} {vdd} {s2+tr} 0 {s3} 0 {s3+tr} {vdd})
Va1 a1d 0 pwl(0 0 {s1} 0 {s1+tr} {vdd} {s2} {vdd} {s2+tr} 0 {s3} 0 {s3+tr} {vdd} {s4} {vdd} {s4+tr} 0 {s5} 0 {s5+tr} {vdd} {s6} {vdd} {s6+tr} 0)
Va1n a1nd 0 pwl(0 {vdd} {s1} {vdd} {s1+tr} 0 {s2} 0 {s2+tr} {vdd} {s3} {vdd} {s3+tr} 0 {s4} 0 {s4+tr} {vdd} {s5} {vdd} {s5+tr} 0 {s6} 0 {s6+tr} {vdd})
Vah ahd 0 pwl(0 0 {s3} 0 {s3+tr} {vdd} {s4} {vdd} {s4+tr} 0 {s5} 0 {s5+tr} {vdd} {s6} {vdd} {s6+tr} 0)
Vahn ahnd 0 pwl(0 {vdd} {s3} {vdd} {s3+tr} 0 {s4} 0 {s4+tr} {vdd} {s5} {vdd} {s5+tr} 0 {s6} 0 {s6+tr} {vdd})
Vb15 b15d 0 pwl(0 0 {s2} 0 {s2+tr} {vdd} {s3} {vdd} {s3+tr} 0)
Vb15n b15nd 0 pwl(0 {vdd} {s2} {vdd} {s2+tr} 0 {s3} 0 {s3+tr} {vdd})
Vb4 b4d 0 pwl(0 0 {s4} 0 {s4+tr} {vdd} {s5} {vdd} {s5+tr} 0)
Vb4n b4nd 0 pwl(0 {vdd} {s4} {vdd} {s4+tr} 0 {s5} 0 {s5+tr} {vdd})
XR11 a15d a15 0 rppd w=1u l=7u
XR12 a15nd a15n 0 rppd w=1u l=7u
XR13 a1d a1 0 rppd w=1u l=7u
XR14 a1nd a1n 0 rppd w=1u l=7u
XR15 ahd ah 0 rppd w=1u l=7u
XR16 ahnd ahn 0 rppd w=1u l=7u
XR17 b15d b15 0 rppd w=1u l=7u
XR18 b15nd b15n 0 rppd w=1u l=7u
XR19 b4d b4 0 rppd w=1u l=7u
XR20 b4nd b4n 0 rppd w=1u l=7u

* HOLDER PRESET
* The run starts with the holder holding a rail, so conversion 0 is the reset case.
* The other hold nodes and the steering latches float at the operating point and
* get a defined start (latch B set, as after a ph2 pulse).
.ic v(xdut.xshaper.gh)={ghinit} v(xdut.xshaper.gx)=0.9 v(xdut.xshaper.gs)=0.9 v(xdut.xshaper.gp)={vdd-1}
+ v(xdut.xshaper.qa)=0 v(xdut.xshaper.qan)={vdd} v(xdut.xshaper.qb)={vdd} v(xdut.xshaper.qbn)=0
+ v(q)=0 v(qn)={vdd}

.control
save i(vix) i(visar) i(vires) v(vdda) v(ixn) v(isn) v(xdut.xshaper.gh)
let nconv = 7

* MAIN RUN, HOLDER PRESET TO VSS
tran 0.2n 8.77u
let tend = time[length(time)-1]
let ok = tend > 8.76u
let n = 0
let ixa = vector(7)
let isa = vector(7)
let ira = vector(7)
dowhile n < nconv
  let t0 = 15.625n + n*1.25u
  let t1 = t0 + 4*15.625n
  let t2 = t0 + 7.5*15.625n
  let mx = 1e30
  let ms = 1e30
  let mr = 1e30
  meas tran mx avg i(vix) from=$&t1 to=$&t2
  meas tran ms avg i(visar) from=$&t1 to=$&t2
  meas tran mr avg i(vires) from=$&t1 to=$&t2
  if mx > 1e29 | ms > 1e29 | mr > 1e29
    let ok = 0
  end
  let ixa[n] = mx
  let isa[n] = ms
  let ira[n] = mr
  let n = n + 1
end
let lsb = (isa[2] - isa[1])/15
if lsb < 20n | lsb > 200n
  let ok = 0
end
* residue made in conversion n, against I_RES held in the RES cycle of n + 1
let res = vector(6)
let err = vector(6)
let n = 0
dowhile n < 6
  let res[n] = (ixa[n] - isa[n])/lsb
  let err[n] = abs(ira[n+1] - (ixa[n] - isa[n]))/lsb
  let n = n + 1
end
if ok
  let lsb_na = lsb*1e9
  * Full-scale residues of conversion 1 (code 0) and 2 (code 15) against the I_RES held
  * in the next conversion; benches/figures.tcl takes the worst of the two.
  let ira0 = ira[2]
  let ixa0 = ixa[1]
  let isa0 = isa[1]
  let ira15 = ira[3]
  let ixa15 = ixa[2]
  let isa15 = isa[2]
  let err_25_lsb = err[3]
  let err_m15_lsb = err[4]
  let err_0_lsb = err[5]
  let reset_lo_lsb = abs(ira[1])/lsb
  let res_1_lsb = res[1]
  let res_2_lsb = res[2]
  let res_3_lsb = res[3]
  let res_4_lsb = res[4]
  let res_5_lsb = res[5]
  echo "lsb_na = $&lsb_na"
  echo "res_1_lsb = $&res_1_lsb"
  echo "res_2_lsb = $&res_2_lsb"
  echo "res_3_lsb = $&res_3_lsb"
  echo "res_4_lsb = $&res_4_lsb"
  echo "res_5_lsb = $&res_5_lsb"
  echo "raw residue 0 $&ira0 $&ixa0 $&isa0 $&lsb"
  echo "raw residue 15 $&ira15 $&ixa15 $&isa15 $&lsb"
  echo "err_25_lsb = $&err_25_lsb"
  echo "err_m15_lsb = $&err_m15_lsb"
  echo "err_0_lsb = $&err_0_lsb"
  echo "reset_lo_lsb = $&reset_lo_lsb"
else
  echo "shaper: main run or a measure failed"
end
set lsbmain = "$&lsb"
set okmain = "$&ok"

* HOLDER PRESET TO VDDA
let vddv = v(vdda)[0]
alterparam ghinit=$&vddv
reset
tran 0.2n 1.4u
let tend = time[length(time)-1]
let ok = tend > 1.39u
if $okmain = 0
  let ok = 0
end
let mr = 1e30
meas tran mr avg i(vires) from=1.328125u to=1.3828125u
if mr > 1e29
  let ok = 0
end
if ok
  let reset_hi_lsb = abs(mr)/$lsbmain
  echo "reset_hi_lsb = $&reset_hi_lsb"
else
  echo "shaper: reset run or a measure failed"
end
.endc
.end
