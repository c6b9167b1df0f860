// ------------------------------------------------------------------------------
// tick_clock.svh  tick length in femtoseconds and its check
// ------------------------------------------------------------------------------
// Included inside a model module with a TICK_S parameter. The tick takes its
// time from its own count in place of $realtime, which is a system call. Both
// give exactly the femtoseconds over 1e15, as long as the precision stays 1 fs.

localparam real TICK_FS = longint'(TICK_S * 1.0e15);

initial begin
  #(TICK_S);
  if ($realtime != TICK_FS / 1.0e15)
    $fatal(1, "a tick of %g s is not %0.0f fs", TICK_S, TICK_FS);
end
