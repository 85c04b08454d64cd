Design notes
============

Each design failure met while building Pewcap is kept here with its cause and its fix. Figures name the run that gave them and come from the schematic unless a note says otherwise.

Comparator delay followed the input slope
-----------------------------------------

The first comparator met its window (200 mV at typical, 180 to 184 mV at the extremes) but took 16 ns to decide at 1.2 V/us and 23 ns at 0.3 V/us (block transient at tt, 27 C). The delay goes roughly as slope^-0.27. That is the slow passage of a hysteretic latch through its fold, whose duration scales as (tau^2/slope)^(1/3), and the latch time constant was about 1 ns (5 uA tail, 1 um long loads, 32 fF a side). Because the node slope is I/Ctot, 4 td bends the period against the sensor capacitance by about 2 ns, most of the 1.66 ns that the nonlinearity limit allows at ss, -20 C.

The fix raises the tail current and cuts the capacitance of the latch nodes, so that the latch time constant and the slope-dependent part of the delay shrink together. See the comparator section of the datasheet for the figures of the second cut.

Trim code settled in microseconds
---------------------------------

The first mirrors met the code law and the steps (1.105 to 1.116 % of Inom at every corner) but took 0.5 to 1.6 us to settle after a code change (block transient at tt, ss and ff). The master gate node carried about 25 pF from three 80 um by 16 um NMOS devices that had been sized for matching and low saturation voltage. The calibration discards only the cut period and one whole period after each code change (at least 260 ns), so a trial would have been counted on a current still moving by up to a tenth of a step.

Matching between the charge and the discharge current scales every period alike and is trimmed out, so the devices on the master node were made small. The second cut settles within the discarded period.

Oscillator held at its balance point
------------------------------------

The first transient benches stayed flat at every capacitor from 5 pF up. The operating point of a relaxation oscillator at full supply is its unstable balance (node at 0.396 V, the buffer at mid-rail), and a transient without noise never leaves it. A forced initial condition on the node then made the operating point fail to converge at some capacitors. Every transient bench now powers up from a 1 us supply ramp, as the chip does, and measures only after 2 us.
