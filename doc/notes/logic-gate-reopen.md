# Output gate opened again before the loss was seen

With open taken from the lock declared by the sequencer, the gate closed as win fell after a slip,
but the PFD raised win again on the next pair inside its window, two or three reference cycles
before the detector had seen the loss through its synchroniser. The gate then passed the ring while
it was still off its channel. In the logic bench (`python3 benches/logic.py --only slip` on that
RTL, run folders not kept) a reference edge added three quarters of a period after a rising edge at
the 5 GHz channel with the window at 110 ps gave a spine cycle 1.10% above the channel at tt, 1.02%
at ss and 1.00% at ff, 9.5 ns after the added edge. The up pulse from the added edge lasts until the
next feedback edge, so an edge that comes earlier in the period moves the ring further while the
next pair can still land inside the window.

open now comes from a flop that is set as lock is declared and that win clears asynchronously. It
stays low until lock is declared anew, and the sequencer treats a gate that win closed without the
detector seeing it as a lost lock. The same case then gives 0.059% at tt, from the cycles right
after the first lock, and the added reference edge swept from 0.55 to 0.95 of a period at ff gives
at most 0.016%. The gate fault of the sign-off, open taken from en, gives 2.56%, 3.21% and 3.04%
at tt, ss and ff for a removed feedback edge.
