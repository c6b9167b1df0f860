# No operating point of replica and ring together at ff and at ss cold

The clean-clone CI run on 9b0842c failed the pump bench at ff (0.15 and 0.3 fF), and the crossing
records of 7a0d081 failed the pump bench at ss, -20 C and at ff with passives +20%, and the tuning
bench at ss, -20 C. Each stopped in an operating point of the replica with the ring (the pump
bench's ring_op_50 and spur decks, the tuning bench's balance_top) with "Transient op failed":
gmin stepping, source stepping and the transient start all failed, and every node read NaN.

## 1. Cause

The replica alone at the same vctrl converges (vbn 0.392 V, vbp 0.331 V at ff), and so does the
ring with the converter and prescaler on ideal sources at those levels (balance 0.565 V). Together
they do not, with the reference loop's levels, the ring's balance or both given as a nodeset. The
reference loop of the supply-independent replica (its amplifier, cascodes and start-up) added
these nodes; the replica of 19800a1 had none and passed at the same corners. The cause inside the
iteration was not found.

## 2. Fix

- Operating points of the balance (pump and tuning benches): when the whole point stalls, the
  replica alone is solved, and the ring is solved again on its vbn and vbp. At tt the two ways give
  the balance within 0.04 mV, the ring's gate current. The benches print the count
  (ring_held_balances, held_balances).
- Transients that start from .ic (the pump bench's spur decks): when the start stalls, the deck runs
  once more with the replica's reference loop held at its own levels as well, as the model and
  tuning benches' held decks already are. The bench prints the count (held_starts).
- A stall later in a run, or a second stall, still fails the bench.

The div bench at ff with passives +20% stalls later, 6.2 ns into its band survey, at the
reference's node x, and is not fixed; it stands in the pending list.

## 3. With the replica's start-up

The start-up that the replica gained later (note "Replica start-up from a supply ramp") added a
detector, two timers and the filter bypass to the reference loop, and it carries a nodeset of
those nodes at rest. The crossings rerun on it (`make -j2 crossings` on the blocks of 4c26eaa)
stop at ss, -20 C in three benches: the tuning bench at code 3, whose run failed four times, the
pump bench in its balance held at code 30 ("Transient op failed") and the div bench 28 ns into its
band survey ("Timestep too small" at the node xrep.x). The same crossing ran the pump bench to
its end on 35f4fd1, with its fallbacks. The replica itself starts at ss, -20 C in 1.14 us from a
supply ramp in the start-up bench, and a ring driven by it oscillates 1.2 us after a 1 ns ramp, so
the circuit runs there and the solver's trouble was not traced. It stands in the pending list.
