.subckt vt_shaper VDDA VSS ibias vbp sx ssar ires ph1 ph1n php phpn phf phfn ph2 ph2n

* BIAS
* PMOS units of 1 LSB at vbp, four of them form the diode that ibias pulls
XPB1 ibias ibias VDDA VDDA sg13_hv_pmos w=0.5u l=10u as=0.2p ad=0.2p ps=1.8u pd=1.8u ; long L for matching at 73 nA
XPB2 ibias ibias VDDA VDDA sg13_hv_pmos w=0.5u l=10u as=0.2p ad=0.2p ps=1.8u pd=1.8u
XPB3 ibias ibias VDDA VDDA sg13_hv_pmos w=0.5u l=10u as=0.2p ad=0.2p ps=1.8u pd=1.8u
XPB4 ibias ibias VDDA VDDA sg13_hv_pmos w=0.5u l=10u as=0.2p ad=0.2p ps=1.8u pd=1.8u
Vbp ibias vbp 0 ; vbp is the diode gate, exported for vt_comp

* FILTERED COPY OF VBP
* vbp is shared with vt_comp, so the internal lines are fed from a 1 us low-pass copy
XRF vbp vbpf VSS rppd w=0.5u l=960u ; about 500 kohm
XKF vbpf VDDA cap_cmim w=36u l=36u ; 2 pF

* NMOS unit line vbn, 4 LSB
XPN1 vbn vbpf VDDA VDDA sg13_hv_pmos w=0.5u l=10u as=0.2p ad=0.2p ps=1.8u pd=1.8u
XPN2 vbn vbpf VDDA VDDA sg13_hv_pmos w=0.5u l=10u as=0.2p ad=0.2p ps=1.8u pd=1.8u
XPN3 vbn vbpf VDDA VDDA sg13_hv_pmos w=0.5u l=10u as=0.2p ad=0.2p ps=1.8u pd=1.8u
XPN4 vbn vbpf VDDA VDDA sg13_hv_pmos w=0.5u l=10u as=0.2p ad=0.2p ps=1.8u pd=1.8u
XNB1 vbn vbn VSS VSS sg13_hv_nmos w=0.5u l=10u as=0.2p ad=0.2p ps=1.8u pd=1.8u ; unit NMOS, 1 LSB each
XNB2 vbn vbn VSS VSS sg13_hv_nmos w=0.5u l=10u as=0.2p ad=0.2p ps=1.8u pd=1.8u
XNB3 vbn vbn VSS VSS sg13_hv_nmos w=0.5u l=10u as=0.2p ad=0.2p ps=1.8u pd=1.8u
XNB4 vbn vbn VSS VSS sg13_hv_nmos w=0.5u l=10u as=0.2p ad=0.2p ps=1.8u pd=1.8u

* NMOS cascode gate, two diodes above VSS at 2 LSB
XPC1 vnc vbpf VDDA VDDA sg13_hv_pmos w=0.5u l=10u as=0.2p ad=0.2p ps=1.8u pd=1.8u
XPC2 vnc vbpf VDDA VDDA sg13_hv_pmos w=0.5u l=10u as=0.2p ad=0.2p ps=1.8u pd=1.8u
XNC1 vnc vnc vncm VSS sg13_hv_nmos w=2u l=1u as=0.8p ad=0.8p ps=4.8u pd=4.8u ; sets the sampler drains near 0.6 V
XNC2 vncm vncm VSS VSS sg13_hv_nmos w=0.5u l=10u as=0.2p ad=0.2p ps=1.8u pd=1.8u

* PMOS cascode gate, two diodes below VDDA at 2 LSB
XNP1 vpc vbn VSS VSS sg13_hv_nmos w=0.5u l=10u as=0.2p ad=0.2p ps=1.8u pd=1.8u
XNP2 vpc vbn VSS VSS sg13_hv_nmos w=0.5u l=10u as=0.2p ad=0.2p ps=1.8u pd=1.8u
XPP1 vpcm vpcm VDDA VDDA sg13_hv_pmos w=4u l=10u as=1.6p ad=1.6p ps=8.8u pd=8.8u
XPP2 vpc vpc vpcm VDDA sg13_hv_pmos w=8u l=1u as=3.2p ad=3.2p ps=16.8u pd=16.8u ; vpc near VDDA - 1.7 V keeps ssar and pd below vpc + VTp in php

* QUIET PMOS LINES
* vbq feeds the offset sources and vbl the holder limiter; both must hold still
* between the phases that sample and reuse them, so nothing switched sits on them
XNQ1 vbq vbn VSS VSS sg13_hv_nmos w=0.5u l=10u as=0.2p ad=0.2p ps=1.8u pd=1.8u
XNQ2 vbq vbn VSS VSS sg13_hv_nmos w=0.5u l=10u as=0.2p ad=0.2p ps=1.8u pd=1.8u
XNQ3 vbq vbn VSS VSS sg13_hv_nmos w=0.5u l=10u as=0.2p ad=0.2p ps=1.8u pd=1.8u
XNQ4 vbq vbn VSS VSS sg13_hv_nmos w=0.5u l=10u as=0.2p ad=0.2p ps=1.8u pd=1.8u
XPQ1 vbq vbq VDDA VDDA sg13_hv_pmos w=0.5u l=10u as=0.2p ad=0.2p ps=1.8u pd=1.8u
XPQ2 vbq vbq VDDA VDDA sg13_hv_pmos w=0.5u l=10u as=0.2p ad=0.2p ps=1.8u pd=1.8u
XPQ3 vbq vbq VDDA VDDA sg13_hv_pmos w=0.5u l=10u as=0.2p ad=0.2p ps=1.8u pd=1.8u
XPQ4 vbq vbq VDDA VDDA sg13_hv_pmos w=0.5u l=10u as=0.2p ad=0.2p ps=1.8u pd=1.8u
XNL1 vbl vbn VSS VSS sg13_hv_nmos w=0.5u l=10u as=0.2p ad=0.2p ps=1.8u pd=1.8u
XNL2 vbl vbn VSS VSS sg13_hv_nmos w=0.5u l=10u as=0.2p ad=0.2p ps=1.8u pd=1.8u
XNL3 vbl vbn VSS VSS sg13_hv_nmos w=0.5u l=10u as=0.2p ad=0.2p ps=1.8u pd=1.8u
XNL4 vbl vbn VSS VSS sg13_hv_nmos w=0.5u l=10u as=0.2p ad=0.2p ps=1.8u pd=1.8u
XPL1 vbl vbl VDDA VDDA sg13_hv_pmos w=0.5u l=10u as=0.2p ad=0.2p ps=1.8u pd=1.8u
XPL2 vbl vbl VDDA VDDA sg13_hv_pmos w=0.5u l=10u as=0.2p ad=0.2p ps=1.8u pd=1.8u
XPL3 vbl vbl VDDA VDDA sg13_hv_pmos w=0.5u l=10u as=0.2p ad=0.2p ps=1.8u pd=1.8u
XPL4 vbl vbl VDDA VDDA sg13_hv_pmos w=0.5u l=10u as=0.2p ad=0.2p ps=1.8u pd=1.8u

* SEPARATE LINE FOR THE TRACKING OUTPUT SINK
* its drains collapse in ph2n, so it gets its own line to keep vbn quiet
XPO1 vbo vbpf VDDA VDDA sg13_hv_pmos w=0.5u l=10u as=0.2p ad=0.2p ps=1.8u pd=1.8u
XPO2 vbo vbpf VDDA VDDA sg13_hv_pmos w=0.5u l=10u as=0.2p ad=0.2p ps=1.8u pd=1.8u
XPO3 vbo vbpf VDDA VDDA sg13_hv_pmos w=0.5u l=10u as=0.2p ad=0.2p ps=1.8u pd=1.8u
XPO4 vbo vbpf VDDA VDDA sg13_hv_pmos w=0.5u l=10u as=0.2p ad=0.2p ps=1.8u pd=1.8u
XNO1 vbo vbo VSS VSS sg13_hv_nmos w=0.5u l=10u as=0.2p ad=0.2p ps=1.8u pd=1.8u
XNO2 vbo vbo VSS VSS sg13_hv_nmos w=0.5u l=10u as=0.2p ad=0.2p ps=1.8u pd=1.8u
XNO3 vbo vbo VSS VSS sg13_hv_nmos w=0.5u l=10u as=0.2p ad=0.2p ps=1.8u pd=1.8u
XNO4 vbo vbo VSS VSS sg13_hv_nmos w=0.5u l=10u as=0.2p ad=0.2p ps=1.8u pd=1.8u

* BIAS DECOUPLING
* the lines see 2 to 3 V steps through the overlap of the switched drains
XKBP vbp VDDA cap_cmim w=26u l=26u ; 1 pF
XKBN vbn VSS cap_cmim w=26u l=26u
XKBO vbo VSS cap_cmim w=18u l=18u
XKBQ vbq VDDA cap_cmim w=26u l=26u
XKBL vbl VDDA cap_cmim w=26u l=26u
XKNC vnc VSS cap_cmim w=26u l=26u
XKPC vpc VDDA cap_cmim w=26u l=26u

* OFFSET SOURCES
* 8 LSB into each sampler node and 12 LSB out of the copier drain, present in
* every phase, so they cancel in I_RES and no cell ever runs dry in a reset conversion
XAX1 axi vbq VDDA VDDA sg13_hv_pmos w=0.5u l=10u as=0.2p ad=0.2p ps=1.8u pd=1.8u
XAX2 axi vbq VDDA VDDA sg13_hv_pmos w=0.5u l=10u as=0.2p ad=0.2p ps=1.8u pd=1.8u
XAX3 axi vbq VDDA VDDA sg13_hv_pmos w=0.5u l=10u as=0.2p ad=0.2p ps=1.8u pd=1.8u
XAX4 axi vbq VDDA VDDA sg13_hv_pmos w=0.5u l=10u as=0.2p ad=0.2p ps=1.8u pd=1.8u
XAX5 axi vbq VDDA VDDA sg13_hv_pmos w=0.5u l=10u as=0.2p ad=0.2p ps=1.8u pd=1.8u
XAX6 axi vbq VDDA VDDA sg13_hv_pmos w=0.5u l=10u as=0.2p ad=0.2p ps=1.8u pd=1.8u
XAX7 axi vbq VDDA VDDA sg13_hv_pmos w=0.5u l=10u as=0.2p ad=0.2p ps=1.8u pd=1.8u
XAX8 axi vbq VDDA VDDA sg13_hv_pmos w=0.5u l=10u as=0.2p ad=0.2p ps=1.8u pd=1.8u
XAXC sx vpc axi VDDA sg13_hv_pmos w=1u l=1u as=0.4p ad=0.4p ps=2.8u pd=2.8u
XAS1 asi vbq VDDA VDDA sg13_hv_pmos w=0.5u l=10u as=0.2p ad=0.2p ps=1.8u pd=1.8u
XAS2 asi vbq VDDA VDDA sg13_hv_pmos w=0.5u l=10u as=0.2p ad=0.2p ps=1.8u pd=1.8u
XAS3 asi vbq VDDA VDDA sg13_hv_pmos w=0.5u l=10u as=0.2p ad=0.2p ps=1.8u pd=1.8u
XAS4 asi vbq VDDA VDDA sg13_hv_pmos w=0.5u l=10u as=0.2p ad=0.2p ps=1.8u pd=1.8u
XAS5 asi vbq VDDA VDDA sg13_hv_pmos w=0.5u l=10u as=0.2p ad=0.2p ps=1.8u pd=1.8u
XAS6 asi vbq VDDA VDDA sg13_hv_pmos w=0.5u l=10u as=0.2p ad=0.2p ps=1.8u pd=1.8u
XAS7 asi vbq VDDA VDDA sg13_hv_pmos w=0.5u l=10u as=0.2p ad=0.2p ps=1.8u pd=1.8u
XAS8 asi vbq VDDA VDDA sg13_hv_pmos w=0.5u l=10u as=0.2p ad=0.2p ps=1.8u pd=1.8u
XASC ssar vpc asi VDDA sg13_hv_pmos w=1u l=1u as=0.4p ad=0.4p ps=2.8u pd=2.8u
XAP1 api vbn VSS VSS sg13_hv_nmos w=0.5u l=10u as=0.2p ad=0.2p ps=1.8u pd=1.8u
XAP2 api vbn VSS VSS sg13_hv_nmos w=0.5u l=10u as=0.2p ad=0.2p ps=1.8u pd=1.8u
XAP3 api vbn VSS VSS sg13_hv_nmos w=0.5u l=10u as=0.2p ad=0.2p ps=1.8u pd=1.8u
XAP4 api vbn VSS VSS sg13_hv_nmos w=0.5u l=10u as=0.2p ad=0.2p ps=1.8u pd=1.8u
XAP5 api vbn VSS VSS sg13_hv_nmos w=0.5u l=10u as=0.2p ad=0.2p ps=1.8u pd=1.8u
XAP6 api vbn VSS VSS sg13_hv_nmos w=0.5u l=10u as=0.2p ad=0.2p ps=1.8u pd=1.8u
XAP7 api vbn VSS VSS sg13_hv_nmos w=0.5u l=10u as=0.2p ad=0.2p ps=1.8u pd=1.8u
XAP8 api vbn VSS VSS sg13_hv_nmos w=0.5u l=10u as=0.2p ad=0.2p ps=1.8u pd=1.8u
XAP9 api vbn VSS VSS sg13_hv_nmos w=0.5u l=10u as=0.2p ad=0.2p ps=1.8u pd=1.8u
XAP10 api vbn VSS VSS sg13_hv_nmos w=0.5u l=10u as=0.2p ad=0.2p ps=1.8u pd=1.8u
XAP11 api vbn VSS VSS sg13_hv_nmos w=0.5u l=10u as=0.2p ad=0.2p ps=1.8u pd=1.8u
XAP12 api vbn VSS VSS sg13_hv_nmos w=0.5u l=10u as=0.2p ad=0.2p ps=1.8u pd=1.8u
XAPC pd vnc api VSS sg13_hv_nmos w=1u l=1u as=0.4p ad=0.4p ps=2.8u pd=2.8u

* I_X SAMPLER
XMX xd gx VSS VSS sg13_hv_nmos w=3u l=5u as=1.2p ad=1.2p ps=6.8u pd=6.8u ; gm about 16 uS, settles well inside ph1
XMXC sx vnc xd VSS sg13_hv_nmos w=2u l=1u as=0.8p ad=0.8p ps=4.8u pd=4.8u ; holds xd in both phases
XSX gx ph1 sx VSS sg13_hv_nmos w=0.6u l=0.45u as=0.24p ad=0.24p ps=2u pd=2u
XDX gx ph1n gx VSS sg13_hv_nmos w=0.3u l=0.45u as=0.12p ad=0.12p ps=1.4u pd=1.4u ; half-size dummy
XCX gx VSS cap_cmim w=5.75u l=5.75u ; 50 fF, matches XCS

* I_SAR SAMPLER
XMS sd gs VSS VSS sg13_hv_nmos w=3u l=5u as=1.2p ad=1.2p ps=6.8u pd=6.8u
XMSC ssar vnc sd VSS sg13_hv_nmos w=2u l=1u as=0.8p ad=0.8p ps=4.8u pd=4.8u
XSS gs ph1 ssar VSS sg13_hv_nmos w=0.6u l=0.45u as=0.24p ad=0.24p ps=2u pd=2u
XDS gs ph1n gs VSS sg13_hv_nmos w=0.3u l=0.45u as=0.12p ad=0.12p ps=1.4u pd=1.4u
XCS gs VSS cap_cmim w=5.75u l=5.75u

* DYNAMIC PMOS COPIER
* copies I_SAR* from ssar in php and sources it into sx in ph2
XMP pi gp VDDA VDDA sg13_hv_pmos w=4u l=2u as=1.6p ad=1.6p ps=8.8u pd=8.8u ; gm about 12 uS, settles in php
XMPC pd vpc pi VDDA sg13_hv_pmos w=4u l=1u as=1.6p ad=1.6p ps=8.8u pd=8.8u
XSPG gp phps pd VDDA sg13_hv_pmos w=0.3u l=0.45u as=0.12p ad=0.12p ps=1.4u pd=1.4u ; narrow, its charge error is gm-scaled
XDPG gp phpd gp VDDA sg13_hv_pmos w=0.165u l=0.45u as=0.07p ad=0.07p ps=1.2u pd=1.2u ; a little over half size, set for the least error at tt
* The copier gate switch closes fast but opens over about 6 ns, so the diode loop
* takes back most of the channel charge while the switch still conducts.
XRS1 phpn phps VSS rppd w=0.5u l=600u
XKS1 phps VSS cap_cmim w=3u l=3u
XFS1 phps php VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u ; fast turn-on
XRS2 php phpd VSS rppd w=0.5u l=600u
XKS2 phpd VSS cap_cmim w=3u l=3u
XFS2 phpd phpn VDDA VDDA sg13_hv_pmos w=1u l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u
XSPS pd qan ssar VDDA sg13_hv_pmos w=0.6u l=0.45u as=0.24p ad=0.24p ps=2u pd=2u
XSPX pd qbn sx VDDA sg13_hv_pmos w=0.6u l=0.45u as=0.24p ad=0.24p ps=2u pd=2u
XCP gp VDDA cap_cmim w=6.3u l=6.3u ; 60 fF, settles within php even from a reset

* HOLDER
* tracks 3 LSB + I_X* - I_SAR* at sx in ph2; in ph2n the same cell drives ires
XHL1 hs vbl VDDA VDDA sg13_hv_pmos w=0.5u l=10u as=0.2p ad=0.2p ps=1.8u pd=1.8u ; eight units clamp I_RES near +5 LSB
XHL2 hs vbl VDDA VDDA sg13_hv_pmos w=0.5u l=10u as=0.2p ad=0.2p ps=1.8u pd=1.8u
XHL3 hs vbl VDDA VDDA sg13_hv_pmos w=0.5u l=10u as=0.2p ad=0.2p ps=1.8u pd=1.8u
XHL4 hs vbl VDDA VDDA sg13_hv_pmos w=0.5u l=10u as=0.2p ad=0.2p ps=1.8u pd=1.8u
XHL5 hs vbl VDDA VDDA sg13_hv_pmos w=0.5u l=10u as=0.2p ad=0.2p ps=1.8u pd=1.8u
XHL6 hs vbl VDDA VDDA sg13_hv_pmos w=0.5u l=10u as=0.2p ad=0.2p ps=1.8u pd=1.8u
XHL7 hs vbl VDDA VDDA sg13_hv_pmos w=0.5u l=10u as=0.2p ad=0.2p ps=1.8u pd=1.8u
XHL8 hs vbl VDDA VDDA sg13_hv_pmos w=0.5u l=10u as=0.2p ad=0.2p ps=1.8u pd=1.8u
XMH hi gh hs VDDA sg13_hv_pmos w=2u l=2u as=0.8p ad=0.8p ps=4.8u pd=4.8u ; gm about 4 uS at 3 LSB, tracks with tau near 50 ns
XMHC h vpc hi VDDA sg13_hv_pmos w=2u l=1u as=0.8p ad=0.8p ps=4.8u pd=4.8u
XMB1 bi vbn VSS VSS sg13_hv_nmos w=0.5u l=10u as=0.2p ad=0.2p ps=1.8u pd=1.8u ; 3 LSB bias, same device in both phases
XMB2 bi vbn VSS VSS sg13_hv_nmos w=0.5u l=10u as=0.2p ad=0.2p ps=1.8u pd=1.8u
XMB3 bi vbn VSS VSS sg13_hv_nmos w=0.5u l=10u as=0.2p ad=0.2p ps=1.8u pd=1.8u
XMBC h vnc bi VSS sg13_hv_nmos w=1u l=1u as=0.4p ad=0.4p ps=2.8u pd=2.8u
XSHG gh ph2n h VDDA sg13_hv_pmos w=0.6u l=0.45u as=0.24p ad=0.24p ps=2u pd=2u ; transmission gate, so gh recovers from either rail
XSHGN gh ph2 h VSS sg13_hv_nmos w=0.6u l=0.45u as=0.24p ad=0.24p ps=2u pd=2u
XDHG gh ph2 gh VDDA sg13_hv_pmos w=0.3u l=0.45u as=0.12p ad=0.12p ps=1.4u pd=1.4u ; half-size dummies
XDHGN gh ph2n gh VSS sg13_hv_nmos w=0.3u l=0.45u as=0.12p ad=0.12p ps=1.4u pd=1.4u
XSHX h qbn sx VDDA sg13_hv_pmos w=0.6u l=0.45u as=0.24p ad=0.24p ps=2u pd=2u
XSHR h qb ires VDDA sg13_hv_pmos w=0.6u l=0.45u as=0.24p ad=0.24p ps=2u pd=2u
XCH gh VDDA cap_cmim w=4.45u l=4.45u ; 30 fF, slews back from a rail within 3.9 cycles

* TRACKING OUTPUT
* copy of the holder that feeds ires while the holder itself tracks; grounded in ph2n
XOL1 os vbp VDDA VDDA sg13_hv_pmos w=0.5u l=10u as=0.2p ad=0.2p ps=1.8u pd=1.8u
XOL2 os vbp VDDA VDDA sg13_hv_pmos w=0.5u l=10u as=0.2p ad=0.2p ps=1.8u pd=1.8u
XOL3 os vbp VDDA VDDA sg13_hv_pmos w=0.5u l=10u as=0.2p ad=0.2p ps=1.8u pd=1.8u
XOL4 os vbp VDDA VDDA sg13_hv_pmos w=0.5u l=10u as=0.2p ad=0.2p ps=1.8u pd=1.8u
XOL5 os vbp VDDA VDDA sg13_hv_pmos w=0.5u l=10u as=0.2p ad=0.2p ps=1.8u pd=1.8u
XOL6 os vbp VDDA VDDA sg13_hv_pmos w=0.5u l=10u as=0.2p ad=0.2p ps=1.8u pd=1.8u
XOL7 os vbp VDDA VDDA sg13_hv_pmos w=0.5u l=10u as=0.2p ad=0.2p ps=1.8u pd=1.8u
XOL8 os vbp VDDA VDDA sg13_hv_pmos w=0.5u l=10u as=0.2p ad=0.2p ps=1.8u pd=1.8u
XMO oi gh os VDDA sg13_hv_pmos w=2u l=2u as=0.8p ad=0.8p ps=4.8u pd=4.8u
XMOC o vpc oi VDDA sg13_hv_pmos w=2u l=1u as=0.8p ad=0.8p ps=4.8u pd=4.8u
XOB1 obi vbo VSS VSS sg13_hv_nmos w=0.5u l=10u as=0.2p ad=0.2p ps=1.8u pd=1.8u
XOB2 obi vbo VSS VSS sg13_hv_nmos w=0.5u l=10u as=0.2p ad=0.2p ps=1.8u pd=1.8u
XOB3 obi vbo VSS VSS sg13_hv_nmos w=0.5u l=10u as=0.2p ad=0.2p ps=1.8u pd=1.8u
XOBC o vnc obi VSS sg13_hv_nmos w=1u l=1u as=0.4p ad=0.4p ps=2.8u pd=2.8u
XSOR o ph2n ires VDDA sg13_hv_pmos w=0.6u l=0.45u as=0.24p ad=0.24p ps=2u pd=2u
XSOG o ph2n VSS VSS sg13_hv_nmos w=0.6u l=0.45u as=0.24p ad=0.24p ps=2u pd=2u

* DRAIN STEERING LATCHES
* A drain must stay put until its gate switch is open, or the gate follows it.
* Latch A holds pd on ssar from php up to ph2 (reset by ph1 or ph2); latch B holds
* pd and h on sx from ph2 up to the next ph1, so every drain leaves a tick late.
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
XLB1 qb1 ph1 VDDA VDDA sg13_hv_pmos w=0.6u l=0.45u as=0.24p ad=0.24p ps=2u pd=2u ; qb = NOR(ph1, qbn)
XLB2 qb qbn qb1 VDDA sg13_hv_pmos w=0.6u l=0.45u as=0.24p ad=0.24p ps=2u pd=2u
XLB3 qb ph1 VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.12p ad=0.12p ps=1.4u pd=1.4u
XLB4 qb qbn VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.12p ad=0.12p ps=1.4u pd=1.4u
XLB5 qbn1 ph2 VDDA VDDA sg13_hv_pmos w=0.6u l=0.45u as=0.24p ad=0.24p ps=2u pd=2u ; qbn = NOR(ph2, qb)
XLB6 qbn qb qbn1 VDDA sg13_hv_pmos w=0.6u l=0.45u as=0.24p ad=0.24p ps=2u pd=2u
XLB7 qbn ph2 VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.12p ad=0.12p ps=1.4u pd=1.4u
XLB8 qbn qb VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.12p ad=0.12p ps=1.4u pd=1.4u

* WIRE LOADS
Cw1 pd VSS 5f ; wire load estimate
Cw2 h VSS 5f ; wire load estimate
Cw3 o VSS 5f ; wire load estimate
Cw4 gp VSS 2f ; wire load estimate
Cw5 gh VSS 2f ; wire load estimate
Cw6 gx VSS 2f ; wire load estimate
Cw7 gs VSS 2f ; wire load estimate
.ends
