# Conversions of a trim

The aim is at most 40 conversions a corner. Every conversion reads one count of one channel, so it answers one question about one level, and a trim needs, for each channel, a level located to 1 ps (about 8 answers over a 160 ps bracket), a 7-bit word (about 7) and the level again after the word moves (3 to 5). Three channels of that are about 60 conversions before any repetition. On the stand-in (tests/trim/standin.tcl, with a DAC step of 0.30% against the 0.27% that the procedure assumes) the versions took:

| Version | Typical start | Start at word 0 | Start at word 127 | Re-trim |
|---|---|---|---|---|
| tests compensated by a shift linear in the word, high level located for the fit | 81 | 188 | 192 | |
| shift from the taps' shape | 79 | 110 | 107 | |
| channels 1 and 2 started from channel 0's level, first guess moved by the count, high level bracketed by the last test | 68 | 95 | 93 | |
| located levels kept inside the window | 68 | 95 | 91 | 43 |
| first guess moved only when the count puts it more than 8 words away | 75 | 94 | 89 | 31 |

All of these are with one session. With two sessions (the default, which locates in thirds) the last version takes 79, 101, 95 and 35. The typical start is the trimmed stand-in started 7, 10 and 14 words from its words, as the design-time words of trim/ may lie after a circuit change.

Three changes each took a repetition away. The located level is moved to the words under test by the shift that the taps predict, with D at the tested word taken as the target, so the search lands within about a word at once. Channels 1 and 2 start from channel 0's level moved by their launch offsets, within 12 ps, and are located only after their first search. A count that lies far from its level moves the first guess to the word that the taps predict, but only when that word is more than 8 words away, since a count fixes D to about 1/60 of itself. Two faults were found on the way: a level located again after a large word change could leave the inner 3 LSB of the window (channel 0 at -100 ps after starting at word 127), so a located level is now moved by whole increments back inside; and the first-guess move, applied on a re-trim, jumped six words away from a word that was already right.

A trim from words whose levels the words file carries needs no search from afar: it locates each level within 8 ps of the file's, tests the word and its neighbour, and locates the high level, 31 conversions with one session and 35 with two. The trim therefore holds 40 conversions a corner only from a trimmed state. From design-time words it needs about twice that, and tests/trim/trim.test lists that case as a known miss.
