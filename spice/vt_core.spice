.subckt vt_core VDDA VSS ibias ix isar ires pha phan phb phbn phs phsn ph1 php phf phfn ph2 ph2n q qn

Xcomp VDDA VSS ibias ix isar sx ssar pha phan phb phbn phs phsn q qn vt_comp
Xshaper VDDA VSS ibias sx ssar ires pha ph1 phs phsn php phf phfn ph2 ph2n vt_shaper

* WIRE LOADS
Csx sx VSS 10f ; wire load estimate
Cssar ssar VSS 10f ; wire load estimate
Cibias ibias VSS 5f ; wire load estimate
.ends vt_core
