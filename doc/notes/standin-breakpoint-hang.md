# Closed loop hangs on a reference breakpoint

The first 0.5 us closed-loop run with the stand-ins at tt, from a deck that was not kept, stopped advancing at 9.4781 ns, the start of the second reference edge, and spun there without any "Timestep too small" message. The maximum step was 1 ps and the reference delay sat on the same picosecond grid, so a time point landed a rounding error short of the PULSE breakpoint while the pfd, presc and counter bridges had events pending. Setting `minbreak=1e-15` cured that run, but an N=19 run at tt (not kept either) then hung the same way at 497.78 ns, the end of a reference edge. With `minbreak=1e-13` the simulator merges breakpoints closer than 0.1 ps and every closed-loop deck finishes. Each deck that uses the XSPICE stand-ins must carry this option. A hang gives no error and the log simply stops growing, so `make loop-standin` shows the cure only by finishing.
