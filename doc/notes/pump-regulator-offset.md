# Pump sink regulator lost its balance at the window ends

Plain mirrors were the first plan for the pump, but a mirror sweep at tt,
whose deck was not kept, showed the nmos and pmos copies moving
by 12 to 14% in opposite directions across the window, which would give about
12% up/down mismatch at 0.75 vdd. A replica branch and an amplifier that
holds the replica drain at vctrl were added to set the sink bias. Two amplifier
variants then failed in a DC deck of the pump at code 16, also not kept. Input devices at
l=100n held the replica 22 mV off vctrl at 0.75 vdd (3% mismatch at tt, 8% at
ss), and a 1-fin l=300n pmos load starved the nmos input pair so that vbn
collapsed at 0.75 vdd. The final amplifier uses l=40n slvt input pairs with
2-fin l=200n pmos and 4-fin l=200n nmos loads.
