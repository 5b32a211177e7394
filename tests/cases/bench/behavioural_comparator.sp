* Behavioural comparator for the bench tests: the ports of the comparator, ideal elements only.
* It regenerates like a latch, so it runs one decision after another in a continuous transient. During reset
* (clock low) node h tracks the input difference less the trip point; at the clock's rising 50 % point it holds,
* and the side that h favours rises tdelay + tau ln(1 mV / |h|) later (outn tskew_n later still): 300 ps at 1 mV,
* later near the trip point, never within evaluation when |h| is a few nanovolts, and never sooner than tmin. Each output is a 20 ps linear ramp
* from that instant, filtered by 1 kOhm and 20 fF and buffered, and falls with the clock. The tests compute its
* 50 % point.
* The trip point: vos, plus refgain * (refp - refn) + refbend * |refp - refn| (refgain -1 swaps the reference pair,
* 0 kills it), plus the trim move of the signed code k of the pins, less mem / 2 after an outp decision and plus
* mem / 2 after an outn decision (mem > 0 repeats the last decision, as a latch that has not finished its reset
* does). vos_late is added from time t_late on.
* Trim move: sign(k) gain (lsb |k| + the extra of each set bit - bend |k|^2), with gain and bend of k's sign
* (gain_pos, bend_pos for k > 0, gain_neg, bend_neg for k < 0). extra4 adds to the step from 15 to 16 and from -16
* to -15, extra3 to the step from 7 to 8, and so on. A step that follows the reference difference, as a unit biased
* from its side's reference input does: the gain of positive codes is multiplied by 1 + follow_pos (refp - refn) /
* 100 mV and that of negative codes by 1 - follow_neg (refp - refn) / 100 mV.
* rest: added to the trip point until the first decision, as a latch started from its operating point differs.
* change: added to the trip point in the first evaluation after the trim code changes, as the block's tails and
* branch nodes start that evaluation low.
* deadband: within it of the trip point the comparator decides nothing. swap = 1 swaps the outputs. glitch = 1
* lifts the wrong output to glitch_amp * vdd for glitch_len after the clock edge; glitch_right = 1 lifts the right
* output the same way before it rises.
* x1, x2, b1 and b2 stand in for the latch and branch nodes: after an outp decision x1 - x2 and b1 - b2 are
* +residue, after an outn decision -residue, as when the reset leaves the discharged node low.
* Supply and clock: on each rising clock edge the block draws cq * vdd from vdd, plus cq_pos or cq_neg times
* |k| / 31 at a positive or negative trim code; cclk loads the clk pin. qkick leaves each input pin on each rising
* clock edge, as the input pair's gate charge does, plus qkick_pos at a positive trim code and qkick_neg at a
* negative one.
* tcrash: the transient aborts at this time (an out-of-range sqrt), as a run cut short does.
* A test deck sets its parameters after this file's .include, since the last .param wins.
.param vos=0 refgain=1 refbend=0 tdelay=300p tau=100p tmin=50p tskew_n=0 mem=0 deadband=0 lsb=0
+ extra0=0 extra1=0 extra2=0 extra3=0 extra4=0 gain_pos=1 gain_neg=1 bend_pos=0 bend_neg=0 follow_pos=0 follow_neg=0
+ vos_late=0 t_late=1 rest=0 change=0 residue=0 cq=0 cq_pos=0 cq_neg=0 cclk=1a qkick=0 qkick_pos=0 qkick_neg=0 swap=0 glitch=0 glitch_right=0 glitch_amp=0.6 glitch_len=100p tcrash=1

.subckt comparator vdd vss clk inp inn refp refn outp outn trim_neg trim4 trim3 trim2 trim1 trim0
* Clock phase: g is 0 in reset and 1 in evaluation; track is 1 only while the clock is below 1 % of vdd.
Bg g vss V = max(0, min(1, v(clk, vss) / v(vdd, vss)))
Btrack track vss V = max(0, 1 - v(clk, vss) / (0.01 * v(vdd, vss)))

* Signed trim code of the pins
Bcode code vss V = (1 - 2 * (v(trim_neg, vss) > v(vdd, vss) / 2)) * (16 * (v(trim4, vss) > v(vdd, vss) / 2)
+ + 8 * (v(trim3, vss) > v(vdd, vss) / 2) + 4 * (v(trim2, vss) > v(vdd, vss) / 2)
+ + 2 * (v(trim1, vss) > v(vdd, vss) / 2) + (v(trim0, vss) > v(vdd, vss) / 2))

* Trim move: the magnitude's set bits and their extras, then the sign's gain and bend
Bextra extra vss V = extra4 * (v(trim4, vss) > v(vdd, vss) / 2) + extra3 * (v(trim3, vss) > v(vdd, vss) / 2)
+ + extra2 * (v(trim2, vss) > v(vdd, vss) / 2) + extra1 * (v(trim1, vss) > v(vdd, vss) / 2)
+ + extra0 * (v(trim0, vss) > v(vdd, vss) / 2)
Bmove move vss V = (v(code, vss) > 0.5 ? gain_pos * (1 + follow_pos * (v(refp) - v(refn)) / 0.1)
+ * (lsb * v(code, vss) + v(extra, vss) - bend_pos * v(code, vss) * v(code, vss))
+ : (v(code, vss) < -0.5 ? -gain_neg * (1 - follow_neg * (v(refp) - v(refn)) / 0.1)
+ * (-lsb * v(code, vss) + v(extra, vss) - bend_neg * v(code, vss) * v(code, vss)) : 0))

* Input difference less the trip point
Bin vin vss V = v(inp) - v(inn) - refgain * (v(refp) - v(refn)) - refbend * abs(v(refp) - v(refn)) - vos
+ - (time >= t_late ? vos_late : 0) - v(move, vss)
+ + mem / 2 * v(prev, vss) - rest * (1 - v(started, vss)) - change * (abs(v(code, vss) - v(seen, vss)) > 0.5)

* Code of the last evaluation: follows the code while the clock is high, holds in reset
Cseen seen vss 1
Rseen seen vss 1e12
Bseen vss seen I = (v(code, vss) - v(seen, vss)) / 50p * v(g)

* Hold: tracks in reset with 50 ps, holds through evaluation
Ch h vss 1
Rh h vss 1e12
Bh vss h I = (v(vin, vss) - v(h, vss)) / 50p * v(track)

* Time since the clock's 50 % point, in ns, reset to zero in reset
Ce elapsed vss 1
Re elapsed vss 1e12
Be vss elapsed I = 1e9 * v(g) - v(elapsed, vss) / 50p * v(track)

* The two sides' decisions: a 20 ps ramp from the decision instant
Brp rp vss V = (abs(v(h, vss)) > deadband) * (v(h, vss) > 0)
+ * max(0, min(1, (1e-9 * v(elapsed, vss) - max(tmin, tdelay + tau * ln(1m / max(abs(v(h, vss)), 1e-15)))) / 20p))
Brn rn vss V = (abs(v(h, vss)) > deadband) * (v(h, vss) < 0)
+ * max(0, min(1, (1e-9 * v(elapsed, vss) - max(tmin, tdelay + tskew_n + tau * ln(1m / max(abs(v(h, vss)), 1e-15)))) / 20p))

* Last decision: follows a decision once made, holds through reset
Cprev prev vss 1
Rprev prev vss 1e12
Bprev vss prev I = (v(rp, vss) - v(rn, vss) - v(prev, vss)) / 20p * v(g) * (v(rp, vss) + v(rn, vss))

* Latch and branch nodes
Bx1 x1 vss V = v(vdd, vss) / 2 + residue / 2 * v(prev, vss)
Bx2 x2 vss V = v(vdd, vss) / 2 - residue / 2 * v(prev, vss)
Bb1 b1 vss V = v(vdd, vss) / 2 + residue / 2 * v(prev, vss)
Bb2 b2 vss V = v(vdd, vss) / 2 - residue / 2 * v(prev, vss)

* Supply, clock and kickback charge: a 10 fF capacitor follows the clock phase, from 0 to 1 V, through 1 kOhm, and
* the currents drawn are its charging current scaled, so that each rising edge draws the set charge. A resistor's
* current is read, since a capacitor's rings under trapezoidal integration and its positive half would read high.
Bphase phase vss V = v(g)
Rphase phase phasecap 1k
Cphase phasecap vss 10f
Bsupply vdd vss I = max(0, v(phase, phasecap)) / 10p * v(vdd, vss) * (cq + (cq_pos * (v(code, vss) > 0)
+ + cq_neg * (v(code, vss) < 0)) * abs(v(code, vss)) / 31)
Cclk clk vss {cclk}
Bkickp inp vss I = (qkick + qkick_pos * (v(code, vss) > 0.5) + qkick_neg * (v(code, vss) < -0.5))
+ * max(0, v(phase, phasecap)) / 10p
Bkickn inn vss I = (qkick + qkick_pos * (v(code, vss) > 0.5) + qkick_neg * (v(code, vss) < -0.5))
+ * max(0, v(phase, phasecap)) / 10p

* Started: rises to 1 with the first decision and stays there
Cstarted started vss 1
Rstarted started vss 1e12
Bstarted vss started I = (1 - v(started, vss)) * (v(rp, vss) + v(rn, vss)) * v(g) / 20p

* Glitch pulse: the clock less the clock delayed by glitch_len, from a buffer so that the line does not load clk
Eclock clockcopy vss clk vss 1
Tgl clockcopy vss clkg vss Z0=50 TD={glitch_len}
Rgl clkg vss 50
Bgl gl vss V = glitch_amp * max(0, v(clockcopy, vss) - v(clkg, vss))

* Outputs, cut by the clock
Bp drvp vss V = v(vdd, vss) * v(g) * ((1 - swap) * v(rp, vss) + swap * v(rn, vss))
+ + v(gl) * (glitch * (v(h, vss) <= 0) + glitch_right * (v(h, vss) > 0))
Bn drvn vss V = v(vdd, vss) * v(g) * ((1 - swap) * v(rn, vss) + swap * v(rp, vss))
+ + v(gl) * (glitch * (v(h, vss) > 0) + glitch_right * (v(h, vss) <= 0))
Rp drvp fp 1k
Cp fp vss 20f
Rn drvn fn 1k
Cn fn vss 20f
Ep outp vss fp vss 1
En outn vss fn vss 1

Bcrash crash vss V = time > tcrash ? sqrt(-1 - v(crash, vss)) : 0
Rcrash crash vss 1k
.ends comparator
