# Reset and decision memory

Why the comparator has equalisers during reset, and what they did to the memory of the last decision.

Run one decision after another, the first layout's trip point depended on the decision before it: at ss_hot the
discharged latch node was still 25 mV below the other when the next evaluation began, so the reset did not finish in
1 ns with the extracted wiring. The fix equalises the latch nodes and the branch nodes during reset (`MEX`, `MEB`,
two fingers of 0.3 um at L 0.13 um each) and doubles the branch-node reset PMOS to 1 um. The equalisers' wiring cost
about 45 ps of decision time at ss_hot; doubling the first clock inverter's NMOS (`MC1N`, 3.2 um) won it back, since
`ck` rose 157 ps after `clk` at ss_hot and now rises 104 ps after it. The energy changes of issue 10 later removed
the branch-node reset PMOS; the NMOS equaliser `MEN` and a wider `MEX` keep the memory within its row
(doc/studies/energy.md).

| corner | latch-node difference before, after outp / outn | after the fix | memory before | after the fix |
|---|---|---|---|---|
| tt | +3.54 / -4.13 mV | -1.96 / -1.96 mV | 1.83 mV | 0.03 mV |
| ss_hot | +24.16 / -25.20 mV | -2.05 / -2.05 mV | 12.06 mV | 0.03 mV |
| ff_cold | +0.02 / -0.46 mV | -1.83 / -1.83 mV | 0.10 mV | 0.03 mV |

The latch-node difference is v(x1) - v(x2) at the clock's rising 50 % point of the evaluation that follows an outp
and an outn decision, from the study bench `latch_nodes`
(`signoff sim signoff/comparator.toml latch_nodes --corner C`, 2026-12-20). Before the fix it ran on the layout of
commit 07fc5f3 with the bench files of commit 02a6d12, after it at commit 02a6d12. The 2 mV left after the fix is
the same after either decision: the clock edge's kick, not memory. The memory is the `memory` bench's figure: before
the fix at commit 07fc5f3 from a scratch copy of the bench whose second search covers +-16 mV, since the bench's own
+-2 mV window gives no figure at ss_hot, and after it in the sign-off run at commit 91577ae
(`signoff run signoff/comparator.toml -j 6`, 2026-12-20). 0.03 mV is the bench's resolution, the difference of two
brackets of 0.14 mV.