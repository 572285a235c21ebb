.subckt vt_shaper VDDA VSS ibias sx ssar ires pha ph1 phs phsn php phf phfn ph2 ph2n

* BIAS
* PMOS units of 1 LSB at ibias; four of them form the diode that the core's sink pulls
XPB1 ibias ibias VDDA VDDA sg13_hv_pmos w=0.5u l=10u as=0.2p ad=0.2p ps=1.8u pd=1.8u ; long L for matching at 73 nA
XPB2 ibias ibias VDDA VDDA sg13_hv_pmos w=0.5u l=10u as=0.2p ad=0.2p ps=1.8u pd=1.8u
XPB3 ibias ibias VDDA VDDA sg13_hv_pmos w=0.5u l=10u as=0.2p ad=0.2p ps=1.8u pd=1.8u
XPB4 ibias ibias VDDA VDDA sg13_hv_pmos w=0.5u l=10u as=0.2p ad=0.2p ps=1.8u pd=1.8u

* FILTERED COPY OF IBIAS
* ibias is shared with vt_comp, so the internal lines are fed from a 1 us low-pass copy
XRF ibias vbpf VSS rppd w=0.5u l=960u ; about 500 kohm
XKF vbpf VDDA cap_cmim w=36u l=36u ; 2 pF

* NMOS UNIT LINE
XPN vbn vbpf VDDA VDDA sg13_hv_pmos w=0.5u l=10u as=0.2p ad=0.2p ps=1.8u pd=1.8u m=8
XNB vbn vbn VSS VSS sg13_hv_nmos w=0.5u l=10u as=0.2p ad=0.2p ps=1.8u pd=1.8u m=8 ; 1 LSB a unit, eight keep the line stiff

* NMOS CASCODE GATE
XPC vnc vbpf VDDA VDDA sg13_hv_pmos w=0.5u l=10u as=0.2p ad=0.2p ps=1.8u pd=1.8u m=2
XNC1 vnc vnc vncm VSS sg13_hv_nmos w=8u l=1u as=3.2p ad=3.2p ps=16.8u pd=16.8u ; sets the sampler drains near 0.5 V, so the cascodes stay saturated while sampling
XNC2 vncm vncm VSS VSS sg13_hv_nmos w=0.5u l=5u as=0.2p ad=0.2p ps=1.8u pd=1.8u

* PMOS CASCODE GATES
* About 1.3 times a memory cell's VSG below VDDA, so both the memory devices and their
* cascodes stay saturated with the drains at the cells' own gate level. The holder's
* cascodes get their own line, vph, because the copier's drain swings on vpc.
XNP vpc vbn VSS VSS sg13_hv_nmos w=0.5u l=10u as=0.2p ad=0.2p ps=1.8u pd=1.8u m=8
XPP vpc vpc VDDA VDDA sg13_hv_pmos w=0.5u l=8u as=0.2p ad=0.2p ps=1.8u pd=1.8u m=4
XNH vph vbn VSS VSS sg13_hv_nmos w=0.5u l=10u as=0.2p ad=0.2p ps=1.8u pd=1.8u m=4
XPH vph vph VDDA VDDA sg13_hv_pmos w=0.5u l=8u as=0.2p ad=0.2p ps=1.8u pd=1.8u m=2
XNM vmo vbn VSS VSS sg13_hv_nmos w=0.5u l=10u as=0.2p ad=0.2p ps=1.8u pd=1.8u m=2
XPM vmo vmo VDDA VDDA sg13_hv_pmos w=0.5u l=8u as=0.2p ad=0.2p ps=1.8u pd=1.8u

* LIMITER LINE
XNL vbl vbn VSS VSS sg13_hv_nmos w=0.5u l=10u as=0.2p ad=0.2p ps=1.8u pd=1.8u m=4
XPL vbl vbl VDDA VDDA sg13_hv_pmos w=4u l=2u as=1.6p ad=1.6p ps=8.8u pd=8.8u m=4 ; wide, so the limiters run in weak inversion and hardly degenerate their cells

* SEPARATE LINE FOR THE TRACKING OUTPUT SINK
* its drains collapse in ph2n, so it gets its own line to keep vbn quiet
XPO vbo vbpf VDDA VDDA sg13_hv_pmos w=0.5u l=10u as=0.2p ad=0.2p ps=1.8u pd=1.8u m=4
XNO vbo vbo VSS VSS sg13_hv_nmos w=0.5u l=10u as=0.2p ad=0.2p ps=1.8u pd=1.8u m=4

* PRECHARGE LEVEL
* Replica of the holder diode at its bias current, so sx and h start each tracking
* phase at the level that the holder will hold them
XRR vpre vbn VSS VSS sg13_hv_nmos w=0.5u l=10u as=0.2p ad=0.2p ps=1.8u pd=1.8u m=6
XMR ri vpre VDDA VDDA sg13_hv_pmos w=2u l=1u as=0.8p ad=0.8p ps=4.8u pd=4.8u
XMRC vpre vph ri VDDA sg13_hv_pmos w=2u l=1u as=0.8p ad=0.8p ps=4.8u pd=4.8u
XKPR vpre VSS cap_cmim w=36u l=36u ; 2 pF takes the precharge charge with a small dip

* HOLD CASCODE GATE
* two memory-cell diodes below VDDA, so XHC keeps h at the replica level
XMV1 va va VDDA VDDA sg13_hv_pmos w=2u l=1u as=0.8p ad=0.8p ps=4.8u pd=4.8u
XMV2 vhc vhc va VDDA sg13_hv_pmos w=2u l=1u as=0.8p ad=0.8p ps=4.8u pd=4.8u
XVB vhc vbn VSS VSS sg13_hv_nmos w=0.5u l=10u as=0.2p ad=0.2p ps=1.8u pd=1.8u m=6
XKHC vhc VSS cap_cmim w=18u l=18u ; 0.5 pF

* BIAS DECOUPLING
* The lines see 2 to 3 V steps through the overlap of the switched drains.
XKBP ibias VDDA cap_cmim w=26u l=26u ; 1 pF
XKBN vbn VSS cap_cmim w=26u l=26u
XKBO vbo VSS cap_cmim w=18u l=18u
XKBL vbl VDDA cap_cmim w=26u l=26u
XKNC vnc VSS cap_cmim w=26u l=26u
XKPC vpc VDDA cap_cmim w=26u l=26u
XKPH vph VDDA cap_cmim w=26u l=26u
XKMO vmo VDDA cap_cmim w=18u l=18u

* COPIER OFFSET
* 18 LSB out of the copier drain in every phase, so the copier never runs dry and
* its value cancels in I_RES
XAP api vbn VSS VSS sg13_hv_nmos w=0.5u l=10u as=0.2p ad=0.2p ps=1.8u pd=1.8u m=18
XAPC pd vnc api VSS sg13_hv_nmos w=2u l=1u as=0.8p ad=0.8p ps=4.8u pd=4.8u

* RESET SAMPLES
* In a reset conversion (ph1 without phs) each sampler takes 8 LSB from its own units, so every cell
* settles and the holder lands at its bias point (not at slow, -40 C, after power-up: datasheet, timing).
* Otherwise the units run into VSS: switched off they would swing to VDDA and kick vbpf.
XQN1 qsn ph1 VDDA VDDA sg13_hv_pmos w=0.6u l=0.45u as=0.24p ad=0.24p ps=2u pd=2u ; qsn = NAND(ph1, phsn)
XQN2 qsn phsn VDDA VDDA sg13_hv_pmos w=0.6u l=0.45u as=0.24p ad=0.24p ps=2u pd=2u
XQN3 qsn ph1 qn1 VSS sg13_hv_nmos w=0.6u l=0.45u as=0.24p ad=0.24p ps=2u pd=2u
XQN4 qn1 phsn VSS VSS sg13_hv_nmos w=0.6u l=0.45u as=0.24p ad=0.24p ps=2u pd=2u
XQI1 qs qsn VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.12p ad=0.12p ps=1.4u pd=1.4u
XQI2 qs qsn VDDA VDDA sg13_hv_pmos w=0.6u l=0.45u as=0.24p ad=0.24p ps=2u pd=2u
XQX qxs vbpf VDDA VDDA sg13_hv_pmos w=0.5u l=10u as=0.2p ad=0.2p ps=1.8u pd=1.8u m=8
XSQX qxs qsn sx VDDA sg13_hv_pmos w=0.6u l=0.45u as=0.24p ad=0.24p ps=2u pd=2u
XDQX qxs qs VSS VDDA sg13_hv_pmos w=0.6u l=0.45u as=0.24p ad=0.24p ps=2u pd=2u
XQS qss vbpf VDDA VDDA sg13_hv_pmos w=0.5u l=10u as=0.2p ad=0.2p ps=1.8u pd=1.8u m=8
XSQS qss qsn ssar VDDA sg13_hv_pmos w=0.6u l=0.45u as=0.24p ad=0.24p ps=2u pd=2u
XDQS qss qs VSS VDDA sg13_hv_pmos w=0.6u l=0.45u as=0.24p ad=0.24p ps=2u pd=2u

* SAMPLER SWITCH DRIVE
* The sampler switches swing only to vsw, three NMOS diodes above VSS (2.4 V at tt), so
* their channel charge and its mismatch between the two samplers fall about twofold.
XPW vsw vbpf VDDA VDDA sg13_hv_pmos w=0.5u l=10u as=0.2p ad=0.2p ps=1.8u pd=1.8u m=2
XW1 vsw vsw w1 VSS sg13_hv_nmos w=2u l=0.5u as=0.8p ad=0.8p ps=4.8u pd=4.8u ; a switch-like device with the switch's body effect
XW2 w1 w1 w2 VSS sg13_hv_nmos w=1u l=5u as=0.4p ad=0.4p ps=2.8u pd=2.8u ; two sampler-like diodes
XW3 w2 w2 VSS VSS sg13_hv_nmos w=1u l=5u as=0.4p ad=0.4p ps=2.8u pd=2.8u
XKW vsw VSS cap_cmim w=18u l=18u ; 0.5 pF
XWI1 ph1i ph1 VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.12p ad=0.12p ps=1.4u pd=1.4u
XWI2 ph1i ph1 VDDA VDDA sg13_hv_pmos w=0.6u l=0.45u as=0.24p ad=0.24p ps=2u pd=2u
XWI3 ph1r ph1i VSS VSS sg13_hv_nmos w=0.6u l=0.45u as=0.24p ad=0.24p ps=2u pd=2u
XWI4 ph1r ph1i vsw VDDA sg13_hv_pmos w=1.2u l=0.45u as=0.48p ad=0.48p ps=3.2u pd=3.2u

* I_X SAMPLER
XMX xd gx VSS VSS sg13_hv_nmos w=3u l=5u as=1.2p ad=1.2p ps=6.8u pd=6.8u ; gm about 16 uS, settles well inside ph1
XMXC sx vnc xd VSS sg13_hv_nmos w=2u l=1u as=0.8p ad=0.8p ps=4.8u pd=4.8u ; holds xd in both phases
XSX gx ph1r sx VSS sg13_hv_nmos w=0.15u l=0.45u as=0.06p ad=0.06p ps=1.1u pd=1.1u
XCX gx VSS cap_cmim w=5.75u l=5.75u ; 50 fF, matches XCS

* I_SAR SAMPLER
XMS sd gs VSS VSS sg13_hv_nmos w=3u l=5u as=1.2p ad=1.2p ps=6.8u pd=6.8u
XMSC ssar vnc sd VSS sg13_hv_nmos w=2u l=1u as=0.8p ad=0.8p ps=4.8u pd=4.8u
XSS gs ph1r ssar VSS sg13_hv_nmos w=0.15u l=0.45u as=0.06p ad=0.06p ps=1.1u pd=1.1u
XCS gs VSS cap_cmim w=5.75u l=5.75u
* ssar carries the same off switches as sx, so both samplers open onto the same load
XDSH ssar VDDA VDDA VDDA sg13_hv_pmos w=0.6u l=0.45u as=0.24p ad=0.24p ps=2u pd=2u ; as XSHX
XDSR ssar VDDA vpre VDDA sg13_hv_pmos w=1u l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u ; as XSPR

* COARSE PMOS COPIER
* copies I_SAR* from ssar in php and sources it into sx in ph2
XMP pi gp VDDA VDDA sg13_hv_pmos w=14u l=1u as=5.6p ad=5.6p ps=28.8u pd=28.8u ; at the holder's current density, so pd sits near the holder's level
XMPC pd vpc pi VDDA sg13_hv_pmos w=7u l=0.5u as=2.8p ad=2.8p ps=14.8u pd=14.8u ; same W/L as XMP at half the drain load
* The copier is diode-connected from ph1 to the end of php, so pd never floats and its
* cascode gate line stays quiet; only the php part of that interval copies I_SAR*.
XSPG gp cgn pd VDDA sg13_hv_pmos w=0.6u l=0.45u as=0.24p ad=0.24p ps=2u pd=2u
XDPG gp cg gp VDDA sg13_hv_pmos w=0.3u l=0.45u as=0.12p ad=0.12p ps=1.4u pd=1.4u ; half-size dummy
XCG1 cgn ph1 VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.12p ad=0.12p ps=1.4u pd=1.4u ; cgn = NOR(ph1, phs, php)
XCG2 cgn phs VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.12p ad=0.12p ps=1.4u pd=1.4u
XCG3 cgn php VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.12p ad=0.12p ps=1.4u pd=1.4u
XCG4 cgn ph1 cg1 VDDA sg13_hv_pmos w=0.9u l=0.45u as=0.36p ad=0.36p ps=2.6u pd=2.6u
XCG5 cg1 phs cg2 VDDA sg13_hv_pmos w=0.9u l=0.45u as=0.36p ad=0.36p ps=2.6u pd=2.6u
XCG6 cg2 php VDDA VDDA sg13_hv_pmos w=0.9u l=0.45u as=0.36p ad=0.36p ps=2.6u pd=2.6u
XCG7 cg cgn VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.12p ad=0.12p ps=1.4u pd=1.4u
XCG8 cg cgn VDDA VDDA sg13_hv_pmos w=0.6u l=0.45u as=0.24p ad=0.24p ps=2u pd=2u
XCP gp VDDA cap_cmim w=13.7u l=13.7u ; 280 fF, settles in php with gm near 55 uS

* FINE COPIER
* Diode-connected beside the coarse copier from ph1 to the end of php and alone in phf, so
* it takes up the coarse copier's switch error from its own level. Sharing the coarse
* copier's whole diode interval lets both settle together after power-up.
XMF fi gf VDDA VDDA sg13_hv_pmos w=2u l=1u as=0.8p ad=0.8p ps=4.8u pd=4.8u
XMFC pd vpc fi VDDA sg13_hv_pmos w=2u l=1u as=0.8p ad=0.8p ps=4.8u pd=4.8u
XSFG gf pfr pd VDDA sg13_hv_pmos w=0.3u l=0.45u as=0.12p ad=0.12p ps=1.4u pd=1.4u
XDFG gf pfd gf VDDA sg13_hv_pmos w=0.15u l=0.45u as=0.06p ad=0.06p ps=1.1u pd=1.1u ; half-size dummy
XCF gf VDDA cap_cmim w=8u l=8u ; 100 fF
XFO1 pfn cg VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.12p ad=0.12p ps=1.4u pd=1.4u ; pfn = NOR(cg, phf)
XFO2 pfn phf VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.12p ad=0.12p ps=1.4u pd=1.4u
XFO3 pfn cg fo1 VDDA sg13_hv_pmos w=0.6u l=0.45u as=0.24p ad=0.24p ps=2u pd=2u
XFO4 fo1 phf VDDA VDDA sg13_hv_pmos w=0.6u l=0.45u as=0.24p ad=0.24p ps=2u pd=2u
XFO5 pf pfn VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.12p ad=0.12p ps=1.4u pd=1.4u
XFO6 pf pfn VDDA VDDA sg13_hv_pmos w=0.6u l=0.45u as=0.24p ad=0.24p ps=2u pd=2u
* The fine switch and its dummy swing down to vswp, meant to sit three PMOS diodes below
* VDDA. The bodies of XV2 and XV3 sit on VDDA, so the stack cannot carry XNV's current and
* vswp rests near 0.15 V at tt: the swing is hardly reduced.
XFR1 pfr pf vswp VSS sg13_hv_nmos w=0.6u l=0.45u as=0.24p ad=0.24p ps=2u pd=2u
XFR2 pfr pf VDDA VDDA sg13_hv_pmos w=0.6u l=0.45u as=0.24p ad=0.24p ps=2u pd=2u
XFR3 pfd pfn vswp VSS sg13_hv_nmos w=0.6u l=0.45u as=0.24p ad=0.24p ps=2u pd=2u
XFR4 pfd pfn VDDA VDDA sg13_hv_pmos w=0.6u l=0.45u as=0.24p ad=0.24p ps=2u pd=2u
XNV vswp vbn VSS VSS sg13_hv_nmos w=0.5u l=10u as=0.2p ad=0.2p ps=1.8u pd=1.8u m=2
XV1 v1 v1 VDDA VDDA sg13_hv_pmos w=2u l=0.5u as=0.8p ad=0.8p ps=4.8u pd=4.8u
XV2 v2 v2 v1 VDDA sg13_hv_pmos w=1u l=5u as=0.4p ad=0.4p ps=2.8u pd=2.8u
XV3 vswp vswp v2 VDDA sg13_hv_pmos w=1u l=5u as=0.4p ad=0.4p ps=2.8u pd=2.8u
XKV vswp VSS cap_cmim w=18u l=18u ; 0.5 pF

* HOLDER
* tracks 6 LSB + I_X* - I_SAR* at sx in ph2 and drives ires through RES
XHL hs vbl VDDA VDDA sg13_hv_pmos w=4u l=2u as=1.6p ad=1.6p ps=8.8u pd=8.8u m=20 ; clamps I_RES near +14 LSB, far enough that it hardly degenerates XMH
XMH hi gh hs VDDA sg13_hv_pmos w=2u l=1u as=0.8p ad=0.8p ps=4.8u pd=4.8u ; gm about 8 uS at 6 LSB
XMHC h vph hi VDDA sg13_hv_pmos w=2u l=1u as=0.8p ad=0.8p ps=4.8u pd=4.8u
XMB bi vbn VSS VSS sg13_hv_nmos w=0.5u l=10u as=0.2p ad=0.2p ps=1.8u pd=1.8u m=6 ; 6 LSB bias, same device in both phases
XMBC bd vnc bi VSS sg13_hv_nmos w=1u l=1u as=0.4p ad=0.4p ps=2.8u pd=2.8u
XSHG gh ph2n h VDDA sg13_hv_pmos w=0.3u l=0.45u as=0.12p ad=0.12p ps=1.4u pd=1.4u
XDHG gh ph2 gh VDDA sg13_hv_pmos w=0.15u l=0.45u as=0.06p ad=0.06p ps=1.1u pd=1.1u ; half-size dummy
XCH gh VDDA cap_cmim w=11.5u l=11.5u ; 200 fF
* Latch H puts h on sx from the precharge tick until RES begins, and on the hold
* cascode from then on, a tick before the samplers pull sx down. The holder's bias
* moves with it, so the hold cascode carries the holder's whole current and h stays
* at its tracking level whatever the residue.
XSHX h qhb sx VDDA sg13_hv_pmos w=0.6u l=0.45u as=0.24p ad=0.24p ps=2u pd=2u
XSHR h qh hc VDDA sg13_hv_pmos w=0.6u l=0.45u as=0.24p ad=0.24p ps=2u pd=2u
XHC hc vhc ires VDDA sg13_hv_pmos w=2u l=1u as=0.8p ad=0.8p ps=4.8u pd=4.8u ; holds h at its tracking level while it drives ires
XSBX bd qhb h VDDA sg13_hv_pmos w=0.6u l=0.45u as=0.24p ad=0.24p ps=2u pd=2u
XSBR bd qh ires VDDA sg13_hv_pmos w=0.6u l=0.45u as=0.24p ad=0.24p ps=2u pd=2u
* Latch H is cleared at the start of RES by hrn = NAND(pha, hx), where hx = NOR(qf, ph2)
* is high from the fall of ph2 until phf sets latch F. The precharge then sets it with no
* clear against it, and hx cannot pulse at the rise of ph2, which itself clears latch F.
* A clear held until ph2 rose raced the set, and at slow transistors and 105 C the set lost.
XLH15 hx1 qf VDDA VDDA sg13_hv_pmos w=0.6u l=0.45u as=0.24p ad=0.24p ps=2u pd=2u ; hx = NOR(qf, ph2)
XLH16 hx ph2 hx1 VDDA sg13_hv_pmos w=0.6u l=0.45u as=0.24p ad=0.24p ps=2u pd=2u
XLH17 hx qf VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.12p ad=0.12p ps=1.4u pd=1.4u
XLH18 hx ph2 VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.12p ad=0.12p ps=1.4u pd=1.4u
XLH1 hrn pha VDDA VDDA sg13_hv_pmos w=0.6u l=0.45u as=0.24p ad=0.24p ps=2u pd=2u
XLH2 hrn hx VDDA VDDA sg13_hv_pmos w=0.6u l=0.45u as=0.24p ad=0.24p ps=2u pd=2u
XLH3 hrn pha lh1 VSS sg13_hv_nmos w=0.6u l=0.45u as=0.24p ad=0.24p ps=2u pd=2u
XLH4 lh1 hx VSS VSS sg13_hv_nmos w=0.6u l=0.45u as=0.24p ad=0.24p ps=2u pd=2u
XLH5 hk qh VDDA VDDA sg13_hv_pmos w=0.6u l=0.45u as=0.24p ad=0.24p ps=2u pd=2u ; hk = NAND(qh, hrn)
XLH6 hk hrn VDDA VDDA sg13_hv_pmos w=0.6u l=0.45u as=0.24p ad=0.24p ps=2u pd=2u
XLH7 hk qh lh2 VSS sg13_hv_nmos w=0.6u l=0.45u as=0.24p ad=0.24p ps=2u pd=2u
XLH8 lh2 hrn VSS VSS sg13_hv_nmos w=0.6u l=0.45u as=0.24p ad=0.24p ps=2u pd=2u
XLH9 qh hk VDDA VDDA sg13_hv_pmos w=0.6u l=0.45u as=0.24p ad=0.24p ps=2u pd=2u ; qh = NAND(hk, pren)
XLH10 qh pren VDDA VDDA sg13_hv_pmos w=0.6u l=0.45u as=0.24p ad=0.24p ps=2u pd=2u
XLH11 qh hk lh3 VSS sg13_hv_nmos w=0.6u l=0.45u as=0.24p ad=0.24p ps=2u pd=2u
XLH12 lh3 pren VSS VSS sg13_hv_nmos w=0.6u l=0.45u as=0.24p ad=0.24p ps=2u pd=2u
XLH13 qhb qh VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.12p ad=0.12p ps=1.4u pd=1.4u
XLH14 qhb qh VDDA VDDA sg13_hv_pmos w=0.6u l=0.45u as=0.24p ad=0.24p ps=2u pd=2u

* TRACKING OUTPUT
* copy of the holder that feeds ires while the holder itself tracks; grounded in ph2n
XOL os vbl VDDA VDDA sg13_hv_pmos w=4u l=2u as=1.6p ad=1.6p ps=8.8u pd=8.8u m=20
XMO oi gh os VDDA sg13_hv_pmos w=2u l=1u as=0.8p ad=0.8p ps=4.8u pd=4.8u
XMOC o vmo oi VDDA sg13_hv_pmos w=2u l=1u as=0.8p ad=0.8p ps=4.8u pd=4.8u ; own gate line: o is grounded in ph2n and kicks it
XOB o vbo VSS VSS sg13_hv_nmos w=0.5u l=10u as=0.2p ad=0.2p ps=1.8u pd=1.8u m=6
XSOR o ph2n ires VDDA sg13_hv_pmos w=0.6u l=0.45u as=0.24p ad=0.24p ps=2u pd=2u
XSOG o ph2n VSS VSS sg13_hv_nmos w=0.6u l=0.45u as=0.24p ad=0.24p ps=2u pd=2u

* DRAIN STEERING
* A drain must stay put until its gate switch is open, or the gate follows it.
* Latch A holds pd on ssar from php up to ph2 (reset by ph1 or ph2). pd joins sx at ph2
* and leaves it with h when RES begins, so sx and ssar both start sampling from near
* VSS and the two samplers settle alike.
XLA1 qa1 ph1 VDDA VDDA sg13_hv_pmos w=0.6u l=0.45u as=0.24p ad=0.24p ps=2u pd=2u ; qa = NOR(ph1, ph2, qan)
XLA2 qa2 ph2 qa1 VDDA sg13_hv_pmos w=0.6u l=0.45u as=0.24p ad=0.24p ps=2u pd=2u
XLA3 qa qan qa2 VDDA sg13_hv_pmos w=0.6u l=0.45u as=0.24p ad=0.24p ps=2u pd=2u
XLA4 qa ph1 VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.12p ad=0.12p ps=1.4u pd=1.4u
XLA5 qa ph2 VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.12p ad=0.12p ps=1.4u pd=1.4u
XLA6 qa qan VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.12p ad=0.12p ps=1.4u pd=1.4u
XLA7 qan1 php VDDA VDDA sg13_hv_pmos w=0.6u l=0.45u as=0.24p ad=0.24p ps=2u pd=2u ; qan = NOR(php, qa)
XLA8 qan qa qan1 VDDA sg13_hv_pmos w=0.6u l=0.45u as=0.24p ad=0.24p ps=2u pd=2u
XLA9 qan php VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.12p ad=0.12p ps=1.4u pd=1.4u
XLA10 qan qa VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.12p ad=0.12p ps=1.4u pd=1.4u
XLB1 pxn qh VDDA VDDA sg13_hv_pmos w=0.6u l=0.45u as=0.24p ad=0.24p ps=2u pd=2u ; pxn = NAND(qh, qan): pd on sx from ph2 to RES
XLB2 pxn qan VDDA VDDA sg13_hv_pmos w=0.6u l=0.45u as=0.24p ad=0.24p ps=2u pd=2u
XLB3 pxn qh lb1 VSS sg13_hv_nmos w=0.6u l=0.45u as=0.24p ad=0.24p ps=2u pd=2u
XLB4 lb1 qan VSS VSS sg13_hv_nmos w=0.6u l=0.45u as=0.24p ad=0.24p ps=2u pd=2u
XSPS pd qan ssar VDDA sg13_hv_pmos w=0.6u l=0.45u as=0.24p ad=0.24p ps=2u pd=2u
XSPX pd pxn sx VDDA sg13_hv_pmos w=0.6u l=0.45u as=0.24p ad=0.24p ps=2u pd=2u

* PRECHARGE OF SX
* Latch F is set by phf and cleared by ph2; in the tick between phf and ph2 sx, and h
* with it, are pulled to vpre, so the holder's gate meets a drain at its own level.
XLF1 qf1 ph2 VDDA VDDA sg13_hv_pmos w=0.6u l=0.45u as=0.24p ad=0.24p ps=2u pd=2u ; qf = NOR(ph2, qfn)
XLF2 qf qfn qf1 VDDA sg13_hv_pmos w=0.6u l=0.45u as=0.24p ad=0.24p ps=2u pd=2u
XLF3 qf ph2 VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.12p ad=0.12p ps=1.4u pd=1.4u
XLF4 qf qfn VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.12p ad=0.12p ps=1.4u pd=1.4u
XLF5 qfn1 phf VDDA VDDA sg13_hv_pmos w=0.6u l=0.45u as=0.24p ad=0.24p ps=2u pd=2u ; qfn = NOR(phf, qf)
XLF6 qfn qf qfn1 VDDA sg13_hv_pmos w=0.6u l=0.45u as=0.24p ad=0.24p ps=2u pd=2u
XLF7 qfn phf VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.12p ad=0.12p ps=1.4u pd=1.4u
XLF8 qfn qf VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.12p ad=0.12p ps=1.4u pd=1.4u
* The precharge also waits for pfe, pfn delayed by two slow inverters, so the fine
* switch is off before sx moves. Started on phfn alone, it raced the fine switch's
* drive, and in the extracted core sx rose 3 ns before pfr and kicked pd through
* their wiring.
XLE1 pfe1 pfn VSS VSS sg13_hv_nmos w=0.3u l=2u as=0.12p ad=0.12p ps=1.4u pd=1.4u
XLE2 pfe1 pfn VDDA VDDA sg13_hv_pmos w=0.3u l=2u as=0.12p ad=0.12p ps=1.4u pd=1.4u
XLE3 pfe pfe1 VSS VSS sg13_hv_nmos w=0.3u l=2u as=0.12p ad=0.12p ps=1.4u pd=1.4u
XLE4 pfe pfe1 VDDA VDDA sg13_hv_pmos w=0.3u l=2u as=0.12p ad=0.12p ps=1.4u pd=1.4u
XPG1 pren qf VDDA VDDA sg13_hv_pmos w=0.6u l=0.45u as=0.24p ad=0.24p ps=2u pd=2u ; pren = NAND(qf, phfn, pfe)
XPG2 pren phfn VDDA VDDA sg13_hv_pmos w=0.6u l=0.45u as=0.24p ad=0.24p ps=2u pd=2u
XPG5 pren pfe VDDA VDDA sg13_hv_pmos w=0.6u l=0.45u as=0.24p ad=0.24p ps=2u pd=2u
XPG3 pren qf pg VSS sg13_hv_nmos w=0.6u l=0.45u as=0.24p ad=0.24p ps=2u pd=2u
XPG4 pg phfn pg2 VSS sg13_hv_nmos w=0.6u l=0.45u as=0.24p ad=0.24p ps=2u pd=2u
XPG6 pg2 pfe VSS VSS sg13_hv_nmos w=0.6u l=0.45u as=0.24p ad=0.24p ps=2u pd=2u
XSPR sx pren vpre VDDA sg13_hv_pmos w=1u l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u ; lifts sx by about 2 V within the tick

.ends
