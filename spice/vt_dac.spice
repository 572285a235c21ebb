.subckt vt_dac VDDA VSS irefd b3 b3n b2 b2n b1 b1n b0 b0n out

* REFERENCE
* Two units, as the b1 pair, carry irefd (2 LSB), so each unit carries 1 LSB.
* Stacked diodes set both gate lines from irefd alone, so the DAC has no state without current.
* A separate cascode-bias loop of a wide-swing mirror stayed off at ss, -40 C.
XR0 vg vg VDDA VDDA sg13_hv_pmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; unit: 20 um2 at about 0.28 V overdrive for 0.7% current mismatch (1 sigma)
XR1 vg vg VDDA VDDA sg13_hv_pmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* Twice a unit cascode's width for each unit's current, so irefd sits about 20 mV higher and
* out keeps VDDA - 0.85 V of range at ss, -40 C.
XRC0 irefd irefd vg VDDA sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XRC1 irefd irefd vg VDDA sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* BIT 3: 8 UNITS
XU3_0 s3_0 vg VDDA VDDA sg13_hv_pmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC3_0 k3 irefd s3_0 VDDA sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; cascode keeps the unit's drain still as out moves
XU3_1 s3_1 vg VDDA VDDA sg13_hv_pmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC3_1 k3 irefd s3_1 VDDA sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XU3_2 s3_2 vg VDDA VDDA sg13_hv_pmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC3_2 k3 irefd s3_2 VDDA sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XU3_3 s3_3 vg VDDA VDDA sg13_hv_pmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC3_3 k3 irefd s3_3 VDDA sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XU3_4 s3_4 vg VDDA VDDA sg13_hv_pmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC3_4 k3 irefd s3_4 VDDA sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XU3_5 s3_5 vg VDDA VDDA sg13_hv_pmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC3_5 k3 irefd s3_5 VDDA sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XU3_6 s3_6 vg VDDA VDDA sg13_hv_pmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC3_6 k3 irefd s3_6 VDDA sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XU3_7 s3_7 vg VDDA VDDA sg13_hv_pmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC3_7 k3 irefd s3_7 VDDA sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* Steering pair; on-resistance only moves the cascode drain, not the current.
XSO3 out b3n k3 VDDA sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XSD3 dump b3 k3 VDDA sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* BIT 2: 4 UNITS
XU2_0 s2_0 vg VDDA VDDA sg13_hv_pmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC2_0 k2 irefd s2_0 VDDA sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XU2_1 s2_1 vg VDDA VDDA sg13_hv_pmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC2_1 k2 irefd s2_1 VDDA sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XU2_2 s2_2 vg VDDA VDDA sg13_hv_pmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC2_2 k2 irefd s2_2 VDDA sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XU2_3 s2_3 vg VDDA VDDA sg13_hv_pmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC2_3 k2 irefd s2_3 VDDA sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* Steering pair; on-resistance only moves the cascode drain, not the current.
XSO2 out b2n k2 VDDA sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSD2 dump b2 k2 VDDA sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* BIT 1: 2 UNITS
XU1_0 s1_0 vg VDDA VDDA sg13_hv_pmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC1_0 k1 irefd s1_0 VDDA sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XU1_1 s1_1 vg VDDA VDDA sg13_hv_pmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC1_1 k1 irefd s1_1 VDDA sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* Steering pair; on-resistance only moves the cascode drain, not the current.
XSO1 out b1n k1 VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSD1 dump b1 k1 VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* BIT 0: 1 UNIT
XU0_0 s0_0 vg VDDA VDDA sg13_hv_pmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC0_0 k0 irefd s0_0 VDDA sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* Steering pair; on-resistance only moves the cascode drain, not the current.
XSO0 out b0n k0 VDDA sg13_hv_pmos w=0.5u l=0.4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSD0 dump b0 k0 VDDA sg13_hv_pmos w=0.5u l=0.4u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* DUMP
* Unselected units flow to VSS through a diode, so their drains stay near the level of out.
XD dump dump VSS VSS sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* wire load estimate
Cw1 vg VSS 20f
Cw2 irefd VSS 10f
Cw3 out VSS 10f
.ends vt_dac
