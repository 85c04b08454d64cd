* Reference capacitor

.subckt reference_cap top vss

* Place one MIM plate
Xc top vss cap_cmim w=57.68u l=57.68u $ 5.000 pF from 1.5 fF/um2 and 40 aF/um, square for the least perimeter

.ends reference_cap
