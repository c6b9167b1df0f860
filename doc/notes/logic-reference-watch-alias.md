# Reference watch tripped by a slow feedback clock

The first reference watch passed a toggle of the reference into the feedback domain and asserted
ref_lost when no change of it was seen in a few feedback cycles. In an Icarus run of `cueva_ctrl`
with a behavioural feedback clock (a scratch testbench that was not kept), every try of one case
failed about 20 cycles into the search, and the sequencer reached FAIL after 326 reference cycles.
The feedback ran at 0.497 of the reference rate in the first trial (code 16), so two reference
edges fell between feedback samples and the toggle read the same value every time. Any feedback
at half the reference rate or slower can alias this way, and slow bands give that during the
search. The toggle was replaced by two 5-bit Gray counters, one for the rising and one for the
falling reference edge, which alias only below 1/32 of the reference rate. The same case then
searched, trimmed and locked, and cases with the feedback from 0.12 to 8.5 times the reference
rate showed no false loss.
