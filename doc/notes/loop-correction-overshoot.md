# Transistor cycles rejected for an overshoot past zero

The first transistor runs of the two-run form (ten reference cycles from the presets and a 100 ps
step, at tt, ss and ff) counted 20 ring cycles in every reference cycle, and vctrl fell by 0.08 to
0.16 mV as it must for an early feedback edge. The bench still printed cycles_correction_ok = 0,
so locked was 0 at every corner. The phase error had gone from -100 ps through zero to +15 ps (tt),
+36 ps (ss) and +19 ps (ff) by the tenth cycle. The loop on transistors corrects faster than with
the stand-ins and overshoots as a type-II loop does, but the measurement also asked that the error
never cross zero. The correction test now asks for the right sign of the vctrl change and a
smaller error at the end than at the start, and its tests cover an overshoot in both directions.
