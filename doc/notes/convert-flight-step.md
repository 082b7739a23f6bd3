# Breakpoints in the whole-macro flight windows

The convert deck (convert, function and power rows) held the step in its two flight windows with pulse sources whose corners, every 20 ps for 9.5 ns after each event, were breakpoints. ngspice restarts the step after each breakpoint at a tenth of the spacing, so every 20 ps took about four points (2, 4, 8 ps and the rest), some 220 points a nanosecond, and the steps stayed near 5 ps rather than the 20 ps the deck meant. The two windows held about half the points of a long conversion and most of a short one, and the trim deck had already shown the cost (trim-flight-step.md).

The deck now limits the step in the same windows by truncation error, as the trim deck does: two 1 pF capacitors follow a 7 GHz sine and cosine while either window is open, which holds every step there to 20 ps, the arrival bench's maximum step; outside the windows their voltage is zero. In a deck of the limiter alone at trtol 7 the longest step in a window was 19.9 ps and the longest outside it 790 ps.

Runs at tt with the words of trim/ (`signoff sim signoff/aldvern.toml convert --corner tt --at interval_ns=...`, with three to six other runs on the 8 cores; the breakpoint run is of the deck of commit 71937cc, the limiter runs of the deck of commit 5f08854 before it was committed):

| Interval | Breakpoints: code, analysis time | Limiter: code, analysis time |
|---|---|---|
| 2.5 ns | 62, 1,051 s | 62, 645 s (six runs at once), 505 s (four) |
| 40 ns | 1000 in the CI run of commit 13d799b, 1,888 to 2,006 s there | 999, 1,198 s |
| 110 ns | 2751 in the CI run of commit 13d799b, 2,786 to 3,033 s there | 2750, 1,770 s |

The 2.5 ns conversion also read 62 at ss_1v71_m20 and ff_1v89_85 with the limiter (624 and 613 s). The 40 and 110 ns codes each moved by one count, to 1 and 0 LSB of error; at 40 ns START and STOP fall at the same clock phase, so the code is 1000 less the difference of two fine readings of one phase, and a count moves wherever that phase lies within the step's error of a threshold. The limiter's steps are the arrival bench's, which sets the words. In the CI run of commit 5f08854, eight runs at once, the codes were 62, 999 and 2750 at tt and 62, 1000 and 2750 at ss_1v71_m20 and ff_1v89_85, the function codes 2498, 2497 and 2497 at 99.893 ns and 2748 at 109.915 ns, and power 1.974 mW, against 1.973 mW before; a run took 639 to 744 s at 2.5 ns, 1,386 to 1,392 s at 40 ns, 2,357 to 2,414 s at 110 ns, 2,061 to 2,307 s for the function rows and 2,565 s for power, a quarter less than in the CI run of commit 13d799b.
