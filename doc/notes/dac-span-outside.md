# DAC bench printed nothing at the slow corner

On the extracted tile the dac bench at ss_1v71_m20 found 121.7 ps at code 0 and 181.7 ps at code 127, so 120 ps lies outside the span. The bench then printed no figure at all, and every DAC row, string current and tap error included, read "not measured".

String current and tap error do not depend on the 120 ps code, so they are now printed in every case; when 120 ps lies outside the span the bench prints the span's ends as span_low_pct and span_high_pct, one of them negative, and no step (commit 94fb08f). At ss_1v71_m20 it reads a span of -1.4 % below and 51.4 % above, 3.97 uA and 0.0053 mV; the span and step rows stay missed and listed.
