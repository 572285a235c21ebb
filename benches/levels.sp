Veetad level shifters: delay and skew
* PWL input through a kit buffer on the logic supply; each shifter output drives
* the gates of four hv switches, as a phase line in vt_core does.

Vdda vdda 0 {vdd}
Vdd vddl 0 {vlogic}
Vin src 0 pwl(0 0 20n 0 20.2n {vlogic} 60n {vlogic} 60.2n 0 100n 0)
Xdrv a src vddl 0 sg13g2_buf_2
Xup vddl vdda 0 a y yn vt_lsup

* LOADS
XLy1 0 y 0 0 sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLy2 0 y 0 0 sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLy3 vdda y vdda vdda sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLy4 vdda y vdda vdda sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLn1 0 yn 0 0 sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLn2 0 yn 0 0 sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLn3 vdda yn vdda vdda sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLn4 vdda yn vdda vdda sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* DOWN SHIFTER
* Driven from the up shifter's output, as the comparator's output latch drives it.
Xdn vdda vddl 0 y q vt_lsdn
XLq 0 q 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Cwq q 0 5f

.control
tran 0.02n 100n
let vh = v(vdda)[0] / 2
let vl = v(vddl)[0] / 2
meas tran tr trig v(a) val=$&vl rise=1 targ v(y) val=$&vh rise=1
meas tran tf trig v(a) val=$&vl fall=1 targ v(y) val=$&vh fall=1
meas tran tnr trig v(a) val=$&vl rise=1 targ v(yn) val=$&vh fall=1
meas tran tnf trig v(a) val=$&vl fall=1 targ v(yn) val=$&vh rise=1
meas tran tdr trig v(y) val=$&vh rise=1 targ v(q) val=$&vl rise=1
meas tran tdf trig v(y) val=$&vh fall=1 targ v(q) val=$&vl fall=1
if (tr gt 0) & (tf gt 0) & (tnr gt 0) & (tnf gt 0)
  let dly = 1e9 * max(max(tr, tf), max(tnr, tnf))
  let skw = 1e9 * max(abs(tr - tf), abs(tnr - tnf))
  echo "lsup_delay_ns = $&dly"
  echo "lsup_skew_ns = $&skw"
end
if (tdr gt 0) & (tdf gt 0)
  let dld = 1e9 * max(tdr, tdf)
  echo "lsdn_delay_ns = $&dld"
end
.endc
.end
