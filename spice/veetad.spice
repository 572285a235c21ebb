.subckt veetad VDDA VDD VSS pha phb phs ph1 php phf ph2 d3 d2 d1 d0 t4 t3 t2 t1 t0 cmp

* PHASES UP
Xlpha VDD VDDA VSS pha pha_h pha_l vt_lsup
Xlphb VDD VDDA VSS phb phb_h phb_l vt_lsup
Xlphs VDD VDDA VSS phs phs_h phs_l vt_lsup
Xlph1 VDD VDDA VSS ph1 ph1_h ph1_l vt_lsup
Xlphp VDD VDDA VSS php php_h php_l vt_lsup
Xlphf VDD VDDA VSS phf phf_h phf_l vt_lsup
Xlph2 VDD VDDA VSS ph2 ph2_h ph2_l vt_lsup

* DAC BITS UP
Xld3 VDD VDDA VSS d3 b3 b3n vt_lsup
Xld2 VDD VDDA VSS d2 b2 b2n vt_lsup
Xld1 VDD VDDA VSS d1 b1 b1n vt_lsup
Xld0 VDD VDDA VSS d0 b0 b0n vt_lsup

* TRIM BITS UP
* The complements drive nothing; they stay as loads so every shifter is the same cell.
Xlt4 VDD VDDA VSS t4 r4 r4n vt_lsup
Xlt3 VDD VDDA VSS t3 r3 r3n vt_lsup
Xlt2 VDD VDDA VSS t2 r2 r2n vt_lsup
Xlt1 VDD VDDA VSS t1 r1 r1n vt_lsup
Xlt0 VDD VDDA VSS t0 r0 r0n vt_lsup

* ANALOG BLOCKS
Xbg VDDA VSS r0 r1 r2 r3 r4 ix isar irefd ibias vt_bgcore
Xdac VDDA VSS irefd b3 b3n b2 b2n b1 b1n b0 b0n isar vt_dac
Xcore VDDA VSS ibias ix isar ix pha_h pha_l phb_h phb_l phs_h phs_l ph1_h php_h phf_h phf_l ph2_h ph2_l q qn vt_core

* DECISION DOWN
Xldn VDDA VDD VSS q cmp vt_lsdn

* wire load estimate
Cwix ix VSS 20f
Cwisar isar VSS 20f
Cwirefd irefd VSS 10f
Cwibias ibias VSS 10f
.ends veetad
