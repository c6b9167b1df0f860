# Tuning curve flat at the top of the window

The first voltage-to-current converter fed its fixed current into vbn through a resistor from vdd and mirrored the vctrl current with 12-fin lvt devices. A DC sweep of vctrl at tt, whose deck was not kept, showed the ring tail current rising by 1.1 uA/mV in mid window but only 0.3 uA/mV at the top. The triode tails need a steep rise of vbn for more current, so vbn reached 0.54 V, the resistor current fell and the mirror output left saturation. The fixed current now comes from a resistor at the mirror input (Rfix to vss), the mirror uses 32-fin slvt devices, and Rdeg was raised to 4.3 kOhm to keep the span near 40%. The top of the curve still flattens because of the tail headroom, as described in replica-bias-at-0v7.md. The tuning bench (`signoff sim signoff/cueva.toml tuning`) shows the present curves.
