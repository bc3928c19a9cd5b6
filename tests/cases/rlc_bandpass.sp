rlc_bandpass test case
* ==========================================================================
* rlc_bandpass.sp -- RLC band-pass with known poles, as raw files
* ==========================================================================
* series R-L-C with v(out) across R, f0 = 1.000 MHz and Q = 1.0
vin in 0 dc 0 ac 1
l1 in a 25.330296u
c1 a out 1n
r1 out 0 159.15494

.control

* band-pass, binary and ASCII
set filetype=binary
ac dec 200 10k 100meg
write rlc_bandpass_binary.raw v(out) v(in)
set filetype=ascii
write rlc_bandpass_ascii.raw v(out) v(in)

* step response
set filetype=binary
tran 10n 5u
write rlc_step_binary.raw v(out)
.endc
.end
