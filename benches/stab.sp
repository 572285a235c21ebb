vt_bgcore loop gain and phase margin

* SUPPLIES
* Both supplies come through about 13 ohm of package and bond-wire resistance.
VSUP sup 0 {vdd}
XRSUP sup vdda 0 rppd w=10u l=0.5u
VSUPL supl 0 {vlogic}
XRSUPL supl vddl 0 rppd w=10u l=0.5u

* TRIM WORD 10000 AND DAC CODE 8
VHI hi 0 {vlogic}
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
* Common-gate inputs like vt_core's on iptat and on iref, which the DAC's output joins
* as on the macro's isar node. Their gate bias is a copy of the core's bias current
* into a long NMOS diode, as vt_comp makes it.
XMBP cg ibias vdda vdda sg13_hv_pmos w=2u l=10u as=1p ad=1p ps=5u pd=5u
XMBG cg cg 0 0 sg13_hv_nmos w=1u l=8u as=0.5p ad=0.5p ps=3u pd=3u
XMCGP iptat cg yptat vdda sg13_hv_pmos w=4u l=1u as=2p ad=2p ps=9u pd=9u
XMDP yptat yptat 0 0 sg13_hv_nmos w=2u l=2u as=1p ad=1p ps=5u pd=5u
XMCGR iref cg yref vdda sg13_hv_pmos w=4u l=1u as=2p ad=2p ps=9u pd=9u
XMDR yref yref 0 0 sg13_hv_nmos w=2u l=2u as=1p ad=1p ps=5u pd=5u
Xdac vdda 0 irefd b3 b3n b2 b2n b1 b1n b0 b0n iref vt_dac
XMDB ibias ibias vdda vdda sg13_hv_pmos w=2u l=10u as=1p ad=1p ps=5u pd=5u

* LOOP PROBES
* The core's 0 V sources vloop (d1 to the base followers' gates) and vctat (d3 to
* the R2 follower's gate) are the voltage probes. These current sources are the
* matching shunt probes, tied to the same inner nodes by their flattened names.
IPMAIN 0 xcore.d1 dc 0 ac 0
IPCTAT 0 xcore.d3 dc 0 ac 0

.control
set num_threads=1
op

* MAIN LOOP
alter v.xcore.vloop acmag=1
ac dec 40 10 1g
alter v.xcore.vloop acmag=0
alter ipmain acmag=1
ac dec 40 10 1g
alter ipmain acmag=0

* CTAT LOOP
alter v.xcore.vctat acmag=1
ac dec 40 10 1g
alter v.xcore.vctat acmag=0
alter ipctat acmag=1
ac dec 40 10 1g

* RETURN RATIOS
* Voltage and current injection combined as in the general feedback theorem:
* T = (Tv*Ti - 1)/(Tv + Ti + 2).
let tvm = -ac1.v(xcore.d1)/ac1.v(xcore.dgate)
let tim = (1 - ac2.i(v.xcore.vloop))/ac2.i(v.xcore.vloop)
let tm = (tvm*tim - 1)/(tvm + tim + 2)
let tvc = -ac3.v(xcore.d3)/ac3.v(xcore.d3gate)
let tic = (1 - ac4.i(v.xcore.vctat))/ac4.i(v.xcore.vctat)
let tc = (tvc*tic - 1)/(tvc + tic + 2)
let magm = mag(tm)
let phm = 180/pi*cph(tm)
let magc = mag(tc)
let phc = 180/pi*cph(tc)
let dcm = real(tm[0])
let dcc = real(tc[0])

meas ac fm when magm=1 fall=last
meas ac pm_main find phm at=fm
meas ac fctat when magc=1 fall=last
meas ac pm_c find phc at=fctat
if dcm gt 1 and dcc gt 1 and fm gt 0 and fctat gt 0
  let pm1 = 180 + pm_main
  let pm2 = 180 + pm_c
  let pm = min(pm1, pm2)
  echo "pm_core_deg = $&pm1"
  echo "pm_ctat_deg = $&pm2"
  echo "pm_deg = $&pm"
end
.endc
.end
