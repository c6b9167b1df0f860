# Lock never declared on the analog top

The phase-window lock detector of the logic counts a reference cycle as good only while its win
input, synchronised, is high, and reads late, clk_valid and drives open and pd. The analog top and
its PFD had none of these pins, so an integrator could only tie win low. The loop model's PFD made
win and late, and the model's gate made clk_valid, so the model bench and the logic bench locked
on a view that the circuits did not match. The whole-loop transistor bench holds its codes and runs
no RTL, so no bench joined the RTL to the pins that the top really had.

The logic bench's top cases take win, late and clk_valid only from pins of the analog top that one
of its blocks connects, and tie the rest low. On the top of 87e3a9a with the fits committed then
(`python3 benches/logic.py --only top`), all six cold starts (tt, ss and ff, N = 20 and 10)
calibrated, released the loop, timed out each try without lock and ended in FAIL with en low after
three tries, which holds the PFD in reset and leaves the loop open. With win taken from the model
instead, the same six locked 4.45 to 4.88 us after reset.

The PFD now drives win and late from transistors (note "PFD lock window over the
corners"), the top carries both pins, and the model bench measures the window at every corner for
the model's PFD. The top cases then lock in every case with only clk_valid tied low, since the
output gate is not built. The fits remade with `make -j7 fits` on the new PFD and replica give
windows of 74 to 105 ps over the corners and crossings.
