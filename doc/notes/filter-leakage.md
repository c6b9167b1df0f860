# Filter switch leakage drooped the held voltage

With single lvt nmos tap switches, the R-C1 node drifted by 2.4 mV in 1 us
after cal fell (a hold deck at ss and 125 °C, not kept), which is
about 140 nA of leakage. An lvt device at vgs = 0 leaks about 2 nA a fin at
this corner and the wide switches had some 70 fins on the held nodes. Every
nmos tap switch is now split in two, with the middle pulled to vdd while off,
and a bleed resistor parks the unpowered ladder at vss so that the pmos
switches are reverse biased. The droop is now below 0.05 mV in 1 us and the
leakage at vctrl is about 50 pA.
