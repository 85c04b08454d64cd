* Pewcap oscillator

.include mirrors.spice
.include steering.spice
.include comparator.spice
.include buffer.spice
.include selector.spice
.include reference_cap.spice

.subckt pewcap vdd vss ibias vthr sensor sel_ref trim5 trim4 trim3 trim2 trim1 trim0 osc

* Currents and their steering
* The tie from sense to sense_fb closes the sink replica loop. The two ends are
* separate ports only so that the stability testbench can break the loop there.
xmirrors vdd vss ibias trim5 trim4 trim3 trim2 trim1 trim0 sense sense icomp isrc isnk ipark mirrors
xsteering vdd vss isrc isnk node chg chg_b ipark steering

* Decision and drive
xcomparator vdd vss node vthr icomp trip comparator
xbuffer vdd vss trip chg chg_b osc buffer

* Capacitor selection
xselector vdd vss node sensor refcap sel_ref selector
xreference refcap vss reference_cap

* Wire loads between blocks
cnode node vss 15f
crefcap refcap vss 10f
cisrc isrc vss 5f
cisnk isnk vss 5f
cipark ipark vss 3f
cicomp icomp vss 3f
ctrip trip vss 2f
cchg chg vss 4f
cchg_b chg_b vss 4f
.ends pewcap
