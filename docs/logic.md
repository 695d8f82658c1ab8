# pll_ctrl: the logic still to be built

The logic is not built yet; it comes after the whole loop locks at typical on transistors. Its plan
is that of the architecture ("Logic (pll_ctrl)"); the rules below are added to it by the project's
reviews and must hold in the RTL, its bench and the model when they are written. Each rule's case
is on the pending list until its test exists and passes.

## Rules added by the second review of the plan

1. **Lock means acquired.** A count of 4 windows of 32 clk_logic cycles resolves only 0.78% (+-2
   counts of 256 fb edges), while the band search leaves the oscillator within about 0.3% of the
   target at vmid: the count alone would raise lock 1.75 us after hold release whether or not the
   loop has acquired, even with the pump dead. The lock windows start only after the acquisition
   budget (292 clk_logic cycles after hold release), and the model's lock time fails any run in
   which lock is high while the frequency error or the detector's phase error exceeds the relock
   figure's limits (10 ppm, 50 ps). Test to come: model.lock_us with that check, and a logic-bench
   case with the pump dead after release (lock must stay low).
2. **The sequencer's bias wait is measured, not assumed.** The wait before the first band-search
   count is set from the slowest corner's measured start-up of the bias and the oscillator (from
   power-down and from a supply ramp, in ngspice), with margin; the model gives no valid fb before
   the start-up time measured at its corner. Test to come: the start-up figures printed at every
   corner by the whole-loop bench, and model.lock_us at 146.25 MHz on the fast corner at -40 C.
3. **The running sum restarts.** The lock detector's running sum of (count - 64) is cleared at each
   hold release and, while unlocked, whenever it leaves +-2, restarting the four-window count; so a
   relock after slipped reference cycles, with the comparator in range, ends in lock and keeps the
   band instead of a full search after 8 us. Test to come: a logic-bench case that drops five
   reference edges while locked with the comparator in range: lock returns, no band change, no
   full search.
