lasar model parameters: comparator input noise density from .noise

vdd vdd 0 {vdd}
vss vss 0 0

* the comparator biased as at the start of a decision
* The StrongArm has no dc state that is not latched, so its first-stage drains and latch nodes
* are held near the supply by resistors, where the input pair integrates.
vnp inp 0 dc 0.9 ac 0.5
vnn inn 0 dc 0.9 ac -0.5
xcomp vdd vss vdd inp inn outp outn rdy comparator
xload vdd vss outp outn rdy comparator_load
rhdp vdd xcomp.dp 500
rhdn vdd xcomp.dn 500
rhxp vdd xcomp.xp 500
rhxn vdd xcomp.xn 500

.control
* ngspice's klu solver does not run .noise
option sparse
op
echo "drain_v = $&v(xcomp.dp)"
noise v(xcomp.dp, xcomp.dn) vnp dec 10 1e6 1e11
setplot noise1
let spot = inoise_spectrum[30]
let spot_frequency = frequency[30]
echo "noise_density = $&spot"
echo "noise_frequency = $&spot_frequency"
shell sh $ROOT/benches/cputime.sh
.endc

.end
