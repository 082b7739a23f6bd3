# First flip-flop at its balance point

selector_late searches the START time in 50 steps for the point where FIRED moves to the next period. The event time is set on the source with alter rather than through a parameter, because ngspice writes a parameter back as text with six digits, which stopped the search near 1 fs. The search ends with a window of 4.1e-25 to 8.3e-25 s, one or two steps of a double near 2 ns.

At that point the first flip-flop resolves 475 ps (ff_1v89_85) to 640 ps (ss_1v71_m20) after CLK, 65 to 79 ps ahead of CLKD. On the side that is still caught, the second flip-flop is then close to its own balance and the fast launch leaves 193 ps (ff_1v89_85), 294 ps (tt) and 517 ps (ss_1v71_m20) late. An event close to the balance point is therefore taken with a late fast launch, and its conversion reads long by up to that much on top of its quantisation and INL. How wide the window of START times is in which the launch is late by more than a given amount was not measured. Such events are rare and every synchroniser has such an aperture, so the circuit is kept. On the side that is missed, FIRED and the fast launch both move by one period within 13.2 ps, which is what the logic expects.

The figures are from `signoff sim signoff/aldvern.toml selector_late` at the three corners on commit d519f5a, the extracted tile and the words of `trim/`, 8.3 to 8.5 CPU minutes each.
