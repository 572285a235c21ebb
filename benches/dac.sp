Veetad DAC: output current of every code

* SUPPLIES
* Both supplies ramp in 1 us and come through about 13 ohm of package and bond-wire
* resistance. The operating point of the whole core did not converge in every mismatch
* sample, so each run starts from the ramp.
Vdda vdda_src 0 pwl(0 0 1u {vdd})
XRdda vdda_src vdda 0 rppd w=10u l=0.5u
Vdd vddl_src 0 pwl(0 0 1u {vlogic})
XRdd vddl_src vddl 0 rppd w=10u l=0.5u

* TRIM WORD 10000
Vt4 tw4 0 pwl(0 0 1u {vlogic})
Vt0 tw0 0 0
Xbt4 t4b tw4 vddl 0 sg13g2_buf_2
Xbt3 t3b tw0 vddl 0 sg13g2_buf_2
Xbt2 t2b tw0 vddl 0 sg13g2_buf_2
Xbt1 t1b tw0 vddl 0 sg13g2_buf_2
Xbt0 t0b tw0 vddl 0 sg13g2_buf_2
Xlt4 vddl vdda 0 t4b r4 r4n vt_lsup
Xlt3 vddl vdda 0 t3b r3 r3n vt_lsup
Xlt2 vddl vdda 0 t2b r2 r2n vt_lsup
Xlt1 vddl vdda 0 t1b r1 r1n vt_lsup
Xlt0 vddl vdda 0 t0b r0 r0n vt_lsup

* DAC CODES
* Code 8, as vt_sar holds it in reset, until the core has settled. From 30 us, every
* 8 us: code 15, then 0 to 15. Code 15 is taken twice, 128 us apart, so a DAC that is
* still settling is refused. Each code is held for 8 us because a switching step kicks
* the unit gate line, which recovers with a time constant of about 1 us.
Vc3 cw3 0 pwl(0u 0 1u {vlogic} 38u {vlogic} 38.001u 0
+ 102u 0 102.001u {vlogic})
Vc2 cw2 0 pwl(0u 0 30u 0 30.001u {vlogic} 38u {vlogic}
+ 38.001u 0 70u 0 70.001u {vlogic} 102u {vlogic}
+ 102.001u 0 134u 0 134.001u {vlogic})
Vc1 cw1 0 pwl(0u 0 30u 0 30.001u {vlogic} 38u {vlogic}
+ 38.001u 0 54u 0 54.001u {vlogic} 70u {vlogic}
+ 70.001u 0 86u 0 86.001u {vlogic} 102u {vlogic}
+ 102.001u 0 118u 0 118.001u {vlogic} 134u {vlogic}
+ 134.001u 0 150u 0 150.001u {vlogic})
Vc0 cw0 0 pwl(0u 0 30u 0 30.001u {vlogic} 38u {vlogic}
+ 38.001u 0 46u 0 46.001u {vlogic} 54u {vlogic}
+ 54.001u 0 62u 0 62.001u {vlogic} 70u {vlogic}
+ 70.001u 0 78u 0 78.001u {vlogic} 86u {vlogic}
+ 86.001u 0 94u 0 94.001u {vlogic} 102u {vlogic}
+ 102.001u 0 110u 0 110.001u {vlogic} 118u {vlogic}
+ 118.001u 0 126u 0 126.001u {vlogic} 134u {vlogic}
+ 134.001u 0 142u 0 142.001u {vlogic} 150u {vlogic}
+ 150.001u 0 158u 0 158.001u {vlogic})
Xbc3 d3 cw3 vddl 0 sg13g2_buf_2
Xbc2 d2 cw2 vddl 0 sg13g2_buf_2
Xbc1 d1 cw1 vddl 0 sg13g2_buf_2
Xbc0 d0 cw0 vddl 0 sg13g2_buf_2
Xld3 vddl vdda 0 d3 b3 b3n vt_lsup
Xld2 vddl vdda 0 d2 b2 b2n vt_lsup
Xld1 vddl vdda 0 d1 b1 b1n vt_lsup
Xld0 vddl vdda 0 d0 b0 b0n vt_lsup

* REFERENCE AND DAC
* The core sinks irefd from the DAC's diode and sources iref into the I_SAR node, as in the macro.
Xbg vdda 0 r0 r1 r2 r3 r4 ix isar irefd ibias vt_bgcore
Xdac vdda 0 irefd b3 b3n b2 b2n b1 b1n b0 b0n out vt_dac
Vmo out isar 0

* LOADS
* Common-gate inputs of vt_core into its absorbing diodes. Their gate comes from a
* copy of the core's bias current into a long NMOS diode.
XMBP cg xbias vdda vdda sg13_hv_pmos w=2u l=10u as=1p ad=1p ps=5u pd=5u
XMBG cg cg 0 0 sg13_hv_nmos w=1u l=8u as=0.5p ad=0.5p ps=3u pd=3u
XMDB xbias xbias vdda vdda sg13_hv_pmos w=2u l=10u as=1p ad=1p ps=5u pd=5u
Vmb xbias ibias 0
XMCX bufx cg ix ix sg13_hv_pmos w=2u l=1u as=1p ad=1p ps=5u pd=5u
XMDX bufx bufx 0 0 sg13_hv_nmos w=1u l=5u as=0.5p ad=0.5p ps=3u pd=3u
XMCS bufsar cg isar isar sg13_hv_pmos w=2u l=1u as=1p ad=1p ps=5u pd=5u
XMDS bufsar bufsar 0 0 sg13_hv_nmos w=1u l=5u as=0.5p ad=0.5p ps=3u pd=3u

.control
set num_threads=1
save i(vmo) v(isar)
tran 50n 166u

* CURRENTS
* Each code is averaged over the last 0.4 us of its interval.
let slot = 0
while slot le 16
  let word = slot - 1
  if slot eq 0
    let word = 15
  end
  let tstop = 30e-6 + 8e-6 * (slot + 1) - 10e-9
  let tstart = tstop - 0.4e-6
  let iout = 1
  let vout = -1
  meas tran iout avg i(vmo) from=$&tstart to=$&tstop
  meas tran vout avg v(isar) from=$&tstart to=$&tstop
  if (iout lt 1e-3) & (vout gt 0)
    if slot eq 0
      echo "raw repeat $&word $&iout"
    else
      echo "raw dac $&word $&iout"
    end
    echo "raw node $&word $&vout"
  end
  let slot = slot + 1
end
.endc
.end
