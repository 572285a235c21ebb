.subckt vt_core VDDA VSS ibias ix isar ires pha phan phb phbn phs phsn ph1 php phf phfn ph2 ph2n q qn

Xcomp VDDA VSS ibias ix isar sx ssar pha phan phb phbn phs phsn q qn vt_comp
Xshaper VDDA VSS ibias sx ssar ires pha ph1 phs phsn php phf phfn ph2 ph2n vt_shaper

.ends vt_core
