# Model bins that stop ngspice

A stage with an LVT pair of W=4, nf=2 ran at tt and failed at ff with "Pclm is not positive" in BSIM4's parameter check; ngspice then aborts the transient without a result. A scan of nfet_01v8, pfet_01v8 and nfet_01v8_lvt over finger widths 0.42 to 7 um, nf of 1, 2, 4 and 8 and L of 0.15, 0.3 and 0.5 at tt, ss and ff found the failing cases among narrow fingers with nf of 4 or 8 (below 2 um a finger), and in nf=2 at 3 um (nfet, ff) and 2 um (LVT, ff).

Rule kept in every block: nf=1 up to W=7 um, and wider devices with fingers of 3 um or more.
