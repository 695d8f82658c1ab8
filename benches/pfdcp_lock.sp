* pfdcp_lock: the detector-and-pump bench (benches/pfdcp.sp) with lock_only = 1, so that its nominal
* run stops after the searches at every corner, as it does at fast_hot and slow_cold. For the own
* check `make spe-corners` only (signoff sim ... -D pfdcp_deck=pfdcp_lock): the row
* static_phase_error's 30 samples at the corners where signoff runs none (signoff/pending,
* tool-static-phase-error-corners), without a second copy of the nominal run's other parts.
.include pfdcp.sp
.param lock_only=1
.end
