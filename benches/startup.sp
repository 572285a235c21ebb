vt_bgcore start-up from a 1 us supply ramp

* SUPPLIES
* Both supplies ramp together and come through about 13 ohm of package and bond-wire resistance.
VSUP sup 0 pwl(0 0 1u {vdd})
XRSUP sup vdda 0 rppd w=10u l=0.5u
VSUPL supl 0 pwl(0 0 1u {vlogic})
XRSUPL supl vddl 0 rppd w=10u l=0.5u

* TRIM WORD 10000 AND DAC CODE 8
* The pattern sources follow the logic supply. Code 8 is what vt_sar holds in reset.
VHI hi 0 pwl(0 0 1u {vlogic})
VLO lo 0 0
XBT4 t4b hi vddl 0 sg13g2_buf_2
XBT3 t3b lo vddl 0 sg13g2_buf_2
XBT2 t2b lo vddl 0 sg13g2_buf_2
XBT1 t1b lo vddl 0 sg13g2_buf_2
XBT0 t0b lo vddl 0 sg13g2_buf_2
XLT4 vddl vdda 0 t4b t4 t4n vt_lsup
XLT3 vddl vdda 0 t3b t3 t3n vt_lsup
XLT2 vddl vdda 0 t2b t2 t2n vt_lsup
XLT1 vddl vdda 0 t1b t1 t1n vt_lsup
XLT0 vddl vdda 0 t0b t0 t0n vt_lsup
XBD3 d3 hi vddl 0 sg13g2_buf_2
XBD2 d2 lo vddl 0 sg13g2_buf_2
XBD1 d1 lo vddl 0 sg13g2_buf_2
XBD0 d0 lo vddl 0 sg13g2_buf_2
XLD3 vddl vdda 0 d3 b3 b3n vt_lsup
XLD2 vddl vdda 0 d2 b2 b2n vt_lsup
XLD1 vddl vdda 0 d1 b1 b1n vt_lsup
XLD0 vddl vdda 0 d0 b0 b0n vt_lsup

XCORE vdda 0 t0 t1 t2 t3 t4 iptat iref irefd ibias vt_bgcore

* LOADS
* iptat and iref enter common-gate PMOS inputs held near 1.7 V, as in vt_core, and the
* DAC's output joins iref there as it does on the macro's isar node.
* Their gate bias is a copy of the core's bias current into a long NMOS diode, as vt_comp makes it.
XMBP cg xbias vdda vdda sg13_hv_pmos w=2u l=10u as=1p ad=1p ps=5u pd=5u
XMBG cg cg 0 0 sg13_hv_nmos w=1u l=8u as=0.5p ad=0.5p ps=3u pd=3u
VMPTAT iptat xptat 0
XMCGP xptat cg yptat vdda sg13_hv_pmos w=4u l=1u as=2p ad=2p ps=9u pd=9u
XMDP yptat yptat 0 0 sg13_hv_nmos w=2u l=2u as=1p ad=1p ps=5u pd=5u
VMREF iref xref 0
XMCGR xref cg yref vdda sg13_hv_pmos w=4u l=1u as=2p ad=2p ps=9u pd=9u
XMDR yref yref 0 0 sg13_hv_nmos w=2u l=2u as=1p ad=1p ps=5u pd=5u
* irefd and ibias sink from the PMOS diodes of the DAC and of vt_core
VMREFD xrefd irefd 0
Xdac vdda 0 xrefd b3 b3n b2 b2n b1 b1n b0 b0n dacout vt_dac
VMDAC dacout xref 0
VMBIAS xbias ibias 0
XMDB xbias xbias vdda vdda sg13_hv_pmos w=2u l=10u as=1p ad=1p ps=5u pd=5u

.control
set num_threads=1
tran 10n 60u
let ip = i(vmptat)
let ir = i(vmref)
let id = i(vmrefd)
let io = i(vmdac)
meas tran ip_end avg ip from=55u to=60u
meas tran ir_end avg ir from=55u to=60u
meas tran id_end avg id from=55u to=60u
meas tran io_end avg io from=55u to=60u

* SETTLING
* Each band error is positive while its current is outside 1% of its final value
let ep = abs(ip/ip_end - 1) - 0.01
let er = abs(ir/ir_end - 1) - 0.01
let ed = abs(id/id_end - 1) - 0.01
meas tran tp when ep=0 fall=last
meas tran tr when er=0 fall=last
meas tran td when ed=0 fall=last
if tp gt 0 and tr gt 0 and td gt 0 and ip_end gt 1e-7 and ir_end gt 1e-7 and id_end gt 1e-8
  let settle = 1e6*max(max(tp, tr), td)
  echo "settle_us = $&settle"
end

* DAC OUTPUT
* Code 8 reaches 1% of its final current only when the unit gate line has settled,
* which takes longer than irefd itself. Printed, not part of the core's settle_us.
let eo = abs(io/io_end - 1) - 0.01
meas tran tdac when eo=0 fall=last
if tdac gt 0 and io_end gt 1e-7
  let dac_settle = 1e6*tdac
  echo "dac_settle_us = $&dac_settle"
end

* COLLECTOR-EMITTER VOLTAGES
let vq1 = v(xcore.c1)
let vq2 = v(xcore.c2) - v(xcore.e2)
let vq3 = v(xcore.c3)
let vqg = v(xcore.gbase)
meas tran vq1_max max vq1
meas tran vq2_max max vq2
meas tran vq3_max max vq3
meas tran vqg_max max vqg
if vq1_max gt 0 and vq2_max gt 0 and vq3_max gt 0 and vqg_max gt 0
  let vce = max(max(vq1_max, vq2_max), max(vq3_max, vqg_max))
  echo "vce_max_v = $&vce"
end

* START-UP LEAKAGE
let ist = abs(i(v.xcore.vstart))
meas tran ist_end avg ist from=55u to=60u
if ip_end gt 1e-7
  let leak = 100*ist_end/ip_end
  echo "leak_pct = $&leak"
end

* TRANSFER AT THIS TEMPERATURE
* The code is (I_PTAT - I_REF) / (irefd/2), against 15 (T + 50 C) / 165 K.
let tdeck = $temp
if ip_end gt 1e-7 and ir_end gt 1e-7 and id_end gt 1e-8
  let code = (ip_end - ir_end)/(id_end/2)
  let code_err = code - 15*(tdeck + 50)/165
  echo "code_lsb = $&code"
  echo "code_err_lsb = $&code_err"
end
.endc
.end
