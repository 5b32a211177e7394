* Behavioural comparator for the bench tests: the ports of the comparator, ideal elements only.
* outp rises tdelay after the clock when vd > vos (outn, tdelay + tskew_n after it, otherwise); both fall in reset.
* Each output is a B-source that follows the delayed clock's ramp (the bench's 20 ps edge), filtered by 1 kOhm and
* 20 fF (20 ps), then buffered, so the edge does not depend on the bench's load. The tests compute the 50 % point of
* that filtered ramp.
* swap = 1 swaps the outputs. glitch = 1 lifts the wrong output to glitch_amp * vdd for glitch_len after the
* clock edge. glitch_right = 1 lifts the right output the same way before it rises.
* The reference difference enters vd as refgain * (refp - refn) + refbend * |refp - refn|: refgain -1 swaps the
* reference pair, refgain 0 kills it, and refbend moves the trip point alike for both signs of the difference.
* tcrash: each transient aborts at this time (an out-of-range sqrt), as a run cut short does.
* A test deck sets its parameters after this file's .include, since the last .param wins.
.param vos=0 refgain=1 refbend=0 tdelay=300p tskew_n=0 swap=0 glitch=0 glitch_right=0 glitch_amp=0.6 glitch_len=100p tcrash=1

.subckt comparator vdd vss clk inp inn refp refn outp outn trim_neg trim4 trim3 trim2 trim1 trim0
* Matched lossless lines give exact delays of the clock.
Tdp clk vss clkdp vss Z0=50 TD={tdelay}
Rdp clkdp vss 50
Tdn clk vss clkdn vss Z0=50 TD={tdelay + tskew_n}
Rdn clkdn vss 50
Tgl clk vss clkg vss Z0=50 TD={glitch_len}
Rgl clkg vss 50
* Decision: 1 when outp is the right output. vd is static within a trial.
Bdec dec vss V = (v(inp) - v(inn) - refgain * (v(refp) - v(refn)) - refbend * abs(v(refp) - v(refn)) > vos)
+ ? (1 - swap) : swap
* The glitch pulse: the clock minus the clock delayed by glitch_len, high for glitch_len after the edge.
Bgl gl vss V = glitch_amp * max(0, v(clk, vss) - v(clkg, vss))
* The right output follows the delayed clock, and falls with the undelayed clock (reset).
Bp drvp vss V = v(dec) * min(v(clkdp, vss), v(clk, vss)) + v(gl) * (glitch * (1 - v(dec)) + glitch_right * v(dec))
Bn drvn vss V = (1 - v(dec)) * min(v(clkdn, vss), v(clk, vss)) + v(gl) * (glitch * v(dec) + glitch_right * (1 - v(dec)))
Rp drvp fp 1k
Cp fp vss 20f
Rn drvn fn 1k
Cn fn vss 20f
Ep outp vss fp vss 1
En outn vss fn vss 1
Bcrash crash vss V = time > tcrash ? sqrt(-1 - v(crash, vss)) : 0
Rcrash crash vss 1k
.ends comparator
