# Enable glitch between reacquisition and lock

The first RTL with a reacquisition state decoded en from the state, as the RTL before it did for
ACQUISITION and LOCKED. In the logic bench's slip cases at tt (`python3 benches/logic.py --only
slip` on that RTL, run folders not kept) the loop lost lock at the slip, was declared locked again
164 cycles later, and lost it again 3 cycles after that, every 0.656 us to the end of the run. Each
return from REACQUISITION (state 7) to LOCKED (state 5) gave a glitch of no width on en, which the
testbench logged as a new release. The model PFD took it as en falling, reset its pulses and
dropped win, and the detector saw win low at its next sample.

A decode of several state bits can glitch the same way in gates, and en holds the PFD in reset, so
en and locked are now flops set from the state, a cycle after it. With them the same cases lose lock
once and lock again within 74 to 164 cycles.
