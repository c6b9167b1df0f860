# Replica amplifier out of range at the top of the window

With 6 controlled and 10 diode fins in each ring load, vbp had to fall to 0.17 V at vctrl = 0.75 vdd at ss to carry the full tail current. The amplifier's output device (Na2) then left saturation, the replica loop gain at low frequency dropped to 0.4 dB, and the replica output sat 22 mV below vdd/2 (an AC deck at ss, which was not kept). The controlled load was widened to 8 fins (4 in the replica), which keeps vbp at 0.19 V or more at every corner, and the diode part was left at 10 fins to hold the swing near 0.4 V peak at most.
