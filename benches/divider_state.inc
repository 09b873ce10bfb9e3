* =============================================================================
* divider_state.inc : divider start state for active whole-macro runs
* =============================================================================
* An operating point leaves the latches metastable, so active runs set their
* state here. Power-down decks leave it out, because the held latch outputs
* draw about 5 mA at the initial solution with the tails off.
.ic v(xdut.xcore.latch_ip)={vdd-0.05} v(xdut.xcore.latch_in)={vdd-0.33}
+   v(xdut.xcore.latch_qp)={vdd-0.05} v(xdut.xcore.latch_qn)={vdd-0.33}
