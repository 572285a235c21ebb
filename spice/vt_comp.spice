.subckt vt_comp VDDA VSS vbp ix isar sx ssar pha phan phb phbn phs phsn q qn

* BIAS
* 293 nA copy of the shaper's bias diode
XMBS bias vbp VDDA VDDA sg13_hv_pmos w=2u l=10u as=1p ad=1p ps=5u pd=5u
* Long diode at a quarter of the latch current density, so the buffer gates track the
* latch level over temperature and ix stays between 1.2 V and VDDA - 1.0 V.
XMBD bias bias VSS VSS sg13_hv_nmos w=1u l=8u as=0.5p ad=0.5p ps=3u pd=3u
* holds the shared gate against kickback from the buffer drains
XCBD bias VSS cap_cmim w=6u l=6u

* INPUT BUFFERS
* common gate, own well to drop the body effect
XMCX bufx bias ix ix sg13_hv_pmos w=2u l=1u as=1p ad=1p ps=5u pd=5u
XMCS bufsar bias isar isar sg13_hv_pmos w=2u l=1u as=1p ad=1p ps=5u pd=5u

* STEERING
* latch path is open only while phb and phs are both low
XMLX1 bufx phbn pathx VSS sg13_hv_nmos w=1u l=0.45u as=0.5p ad=0.5p ps=3u pd=3u
XMLX2 pathx phsn a VSS sg13_hv_nmos w=1u l=0.45u as=0.5p ad=0.5p ps=3u pd=3u
XMLS1 bufsar phbn pathsar VSS sg13_hv_nmos w=1u l=0.45u as=0.5p ad=0.5p ps=3u pd=3u
XMLS2 pathsar phsn b VSS sg13_hv_nmos w=1u l=0.45u as=0.5p ad=0.5p ps=3u pd=3u
XMAX bufx phb sinkx VSS sg13_hv_nmos w=1u l=0.45u as=0.5p ad=0.5p ps=3u pd=3u
XMAS bufsar phb sinksar VSS sg13_hv_nmos w=1u l=0.45u as=0.5p ad=0.5p ps=3u pd=3u
XMSX bufx phs sx VSS sg13_hv_nmos w=1u l=0.45u as=0.5p ad=0.5p ps=3u pd=3u
XMSS bufsar phs ssar VSS sg13_hv_nmos w=1u l=0.45u as=0.5p ad=0.5p ps=3u pd=3u

* ABSORBING DIODES
* same size as a latch half, so the buffer drains do not move when phb steers
XMDX sinkx sinkx VSS VSS sg13_hv_nmos w=1u l=5u as=0.5p ad=0.5p ps=3u pd=3u
XMDS sinksar sinksar VSS VSS sg13_hv_nmos w=1u l=5u as=0.5p ad=0.5p ps=3u pd=3u

* INPUT LATCH
* L = 5u trades offset (0.58 LSB rms, 1.7 LSB at 3 sigma) against the decision time at slow,
* 105 C (38 ns on the schematic, 53 ns extracted); longer is too slow (design notes)
XMA a b VSS VSS sg13_hv_nmos w=1u l=5u as=0.5p ad=0.5p ps=3u pd=3u
XMB b a VSS VSS sg13_hv_nmos w=1u l=5u as=0.5p ad=0.5p ps=3u pd=3u
XMEN a pha b VSS sg13_hv_nmos w=1u l=0.45u as=0.5p ad=0.5p ps=3u pd=3u
XMEP a phan b VDDA sg13_hv_pmos w=1u l=0.45u as=0.5p ad=0.5p ps=3u pd=3u

* Clamp the winning node where its buffer would leave saturation. Without it the
* input current charges ix towards VDDA for the rest of the decide window.
XMKA VSS bias a a sg13_hv_pmos w=4u l=0.45u as=2p ad=2p ps=9u pd=9u
XMKB VSS bias b b sg13_hv_pmos w=4u l=0.45u as=2p ad=2p ps=9u pd=9u

* OUTPUT LATCH
* xn falls when a wins
XMT tail phb VSS VSS sg13_hv_nmos w=2u l=0.45u as=1p ad=1p ps=5u pd=5u
XMIA lega a tail VSS sg13_hv_nmos w=1u l=0.45u as=0.5p ad=0.5p ps=3u pd=3u
XMIB legb b tail VSS sg13_hv_nmos w=1u l=0.45u as=0.5p ad=0.5p ps=3u pd=3u
XMNA xn yn lega VSS sg13_hv_nmos w=1u l=0.45u as=0.5p ad=0.5p ps=3u pd=3u
XMNB yn xn legb VSS sg13_hv_nmos w=1u l=0.45u as=0.5p ad=0.5p ps=3u pd=3u
XMPA xn yn VDDA VDDA sg13_hv_pmos w=1u l=0.45u as=0.5p ad=0.5p ps=3u pd=3u
XMPB yn xn VDDA VDDA sg13_hv_pmos w=1u l=0.45u as=0.5p ad=0.5p ps=3u pd=3u
XMRA xn phb VDDA VDDA sg13_hv_pmos w=1u l=0.45u as=0.5p ad=0.5p ps=3u pd=3u
XMRB yn phb VDDA VDDA sg13_hv_pmos w=1u l=0.45u as=0.5p ad=0.5p ps=3u pd=3u
XMRSA lega phb VDDA VDDA sg13_hv_pmos w=0.5u l=0.45u as=0.25p ad=0.25p ps=2u pd=2u
XMRSB legb phb VDDA VDDA sg13_hv_pmos w=0.5u l=0.45u as=0.25p ad=0.25p ps=2u pd=2u

* HOLD LATCH
* NAND pair keeps q while xn and yn are precharged
XMQP1 q xn VDDA VDDA sg13_hv_pmos w=1u l=0.45u as=0.5p ad=0.5p ps=3u pd=3u
XMQP2 q qn VDDA VDDA sg13_hv_pmos w=1u l=0.45u as=0.5p ad=0.5p ps=3u pd=3u
XMQN1 q xn stackq VSS sg13_hv_nmos w=1u l=0.45u as=0.5p ad=0.5p ps=3u pd=3u
XMQN2 stackq qn VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.5p ad=0.5p ps=3u pd=3u
XMRP1 qn yn VDDA VDDA sg13_hv_pmos w=1u l=0.45u as=0.5p ad=0.5p ps=3u pd=3u
XMRP2 qn q VDDA VDDA sg13_hv_pmos w=1u l=0.45u as=0.5p ad=0.5p ps=3u pd=3u
XMRN1 qn yn stackqn VSS sg13_hv_nmos w=1u l=0.45u as=0.5p ad=0.5p ps=3u pd=3u
XMRN2 stackqn q VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.5p ad=0.5p ps=3u pd=3u

.ends
