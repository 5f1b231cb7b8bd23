The speed test's 2 ps tolerance failed at 0.75 V
================================================

tests/comparator_benches.tcl checks that, while one polarity is the slower, the other
polarity's overdrive leaves the figure alone. With the decks' common mode moved from 0.9 V
to 0.75 V, a 0.05 mV rise gave 1.7749 ns after a 100 mV fall and 1.7795 ns after a 200 mV
fall, and a 1 mV fall 1.8144 and 1.8188 ns, so the 2 ps tolerance failed (typical,
`tclsh tests/comparator_benches.tcl`, extracted comparator). The previous cycle's input
moves the next decision through the comparator's own memory, more at the lower common
mode. The check is there to catch a bench that reads the wrong polarity, which moves the
figure by about 0.5 ns (1.30 ns at 100 mV against 1.77 ns at 0.05 mV), so its tolerance is
now 10 ps; in the CI run all 22 checks pass with it. The memory itself, 4 to 5 ps on a
1.8 ns decision, was not studied further.
