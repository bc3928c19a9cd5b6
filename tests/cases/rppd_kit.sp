rppd_kit test case
* ==========================================================================
* rppd_kit.sp -- one filter-R unit, temperature and noise
* ==========================================================================
.lib cornerRES.lib res_typ

* unit across 1 V
vr a 0 dc 1
xr a 0 0 rppd w=1u l=15.1u b=0 m=1

* unit into a noiseless, open-circuit load
vn na 0 dc 0 ac 1
xrn na nb 0 rppd w=1u l=15.1u b=0 m=1
rl nb 0 1e15 noisy=0

.control

* resistance at -40, 27 and 125 C (R3)
foreach t -40 27 125
  set temp=$t
  op
  let r = 1 / (-i(vr))
  echo "r_$t = $&r"
end

* mean noise density over 1..3 MHz, where thermal noise rules (R7)
set temp=27
noise v(nb) vn lin 21 1meg 3meg
let vn2 = onoise_total * onoise_total / 2e6
echo "noise_v2_per_hz = $&vn2"
.endc
.end
