Veetad core trim range: reading shift of each R2 word

.param b4=1 b3=0 b2=0 b1=0 b0=0

* SUPPLIES
* Both supplies come through about 13 ohm of package and bond-wire resistance.
Vsup sup 0 {vdd}
XRsup sup vdda 0 rppd w=10u l=0.5u
Vsupl supl 0 {vlogic}
XRsupl supl vddl 0 rppd w=10u l=0.5u

* TRIM WORD AND DAC CODE 8
Vb4 s4 0 {b4 * vlogic}
Vb3 s3 0 {b3 * vlogic}
Vb2 s2 0 {b2 * vlogic}
Vb1 s1 0 {b1 * vlogic}
Vb0 s0 0 {b0 * vlogic}
Xbt4 t4b s4 vddl 0 sg13g2_buf_2
Xbt3 t3b s3 vddl 0 sg13g2_buf_2
Xbt2 t2b s2 vddl 0 sg13g2_buf_2
Xbt1 t1b s1 vddl 0 sg13g2_buf_2
Xbt0 t0b s0 vddl 0 sg13g2_buf_2
Xlt4 vddl vdda 0 t4b t4 t4n vt_lsup
Xlt3 vddl vdda 0 t3b t3 t3n vt_lsup
Xlt2 vddl vdda 0 t2b t2 t2n vt_lsup
Xlt1 vddl vdda 0 t1b t1 t1n vt_lsup
Xlt0 vddl vdda 0 t0b t0 t0n vt_lsup
Vhi hi 0 {vlogic}
Vlo lo 0 0
Xbd3 d3 hi vddl 0 sg13g2_buf_2
Xbd2 d2 lo vddl 0 sg13g2_buf_2
Xbd1 d1 lo vddl 0 sg13g2_buf_2
Xbd0 d0 lo vddl 0 sg13g2_buf_2
Xld3 vddl vdda 0 d3 b3 b3n vt_lsup
Xld2 vddl vdda 0 d2 b2 b2n vt_lsup
Xld1 vddl vdda 0 d1 b1 b1n vt_lsup
Xld0 vddl vdda 0 d0 b0 b0n vt_lsup

Xcore vdda 0 t0 t1 t2 t3 t4 iptat iref irefd ibias vt_bgcore

* LOADS
* The DAC on irefd, the core's bias diode on ibias, and common-gate inputs like
* vt_core's on iptat and iref, each through an ammeter. The DAC's output joins iref
* behind its ammeter, as on the macro's isar node. The bias diode's copy sets the
* common-gate bias.
Vmp iptat xp 0
XMCP xp cg yp vdda sg13_hv_pmos w=2u l=1u as=1p ad=1p ps=5u pd=5u
XMDP yp yp 0 0 sg13_hv_nmos w=2u l=2u as=1p ad=1p ps=5u pd=5u
Vmr iref xr 0
XMCR xr cg yr vdda sg13_hv_pmos w=2u l=1u as=1p ad=1p ps=5u pd=5u
XMDR yr yr 0 0 sg13_hv_nmos w=2u l=2u as=1p ad=1p ps=5u pd=5u
XMBG cg cg 0 0 sg13_hv_nmos w=1u l=8u as=0.5p ad=0.5p ps=3u pd=3u
XMBP cg xb vdda vdda sg13_hv_pmos w=2u l=10u as=1p ad=1p ps=5u pd=5u
Vmd xd irefd 0
Xdac vdda 0 xd b3 b3n b2 b2n b1 b1n b0 b0n xr vt_dac
Vmb xb ibias 0
XMBD xb xb vdda vdda sg13_hv_pmos w=2u l=10u as=1p ad=1p ps=5u pd=5u

.control
* The code (I_PTAT - I_REF) / (irefd / 2) of each word, as a reading shift at 11 K a code.
* Old plots are dropped before each operating point, so a failed one leaves no vector to be read again.
set ok = 1
let word = 0
while word lt 32
  let v4 = floor(word / 16)
  let v3 = floor(word / 8) - 2 * floor(word / 16)
  let v2 = floor(word / 4) - 2 * floor(word / 8)
  let v1 = floor(word / 2) - 2 * floor(word / 4)
  let v0 = word - 2 * floor(word / 2)
  alterparam b4 = $&v4
  alterparam b3 = $&v3
  alterparam b2 = $&v2
  alterparam b1 = $&v1
  alterparam b0 = $&v0
  reset
  destroy all
  op
  let ip = i(vmp)
  let ir = i(vmr)
  let id = i(vmd)
  if (ip lt 1e-7) | (id lt 1e-8)
    set ok = 0
  end
  let code = (ip - ir) / (id / 2)
  echo "raw trim $&word $&code"
  let word = word + 1
end
if $ok = 0
  echo "trim: a word left the core without current"
end
.endc
.end
