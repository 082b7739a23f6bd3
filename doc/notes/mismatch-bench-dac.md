# Mismatch benches and the trim DAC

The mismatch decks (benches/mismatch.sp, benches/tile_mismatch.sp) bias the lines with the trim DAC's operating point at the tt word, typed in: 1.0059 V and 0.3239 V at word 73 since commit 13288a6, the operating point of trim_dac alone at that word at tt. When the copy below was run the word was 48 and the typed values 1.0069 V and 0.3231 V. A copy of both decks that took VCTRL and VCTRLP from trim_dac itself, with the word's bits written as trim pins, was run at tt with 30 fixed-seed samples (`signoff sim ... mismatch --corner tt --samples 30`, branch commit e54a73d on top of 317b762, not merged):

| Bench | Channel 0 | Channel 1 | Channel 2 | CPU |
|---|---|---|---|---|
| macro, typed voltages (317b762) | 2.69 ps | 3.41 ps | 2.64 ps | 507 s |
| macro, trim DAC (e54a73d) | 3.21 ps | 3.53 ps | 3.90 ps | 1,305 s |
| tile, typed voltages (317b762) | 2.90 ps | 3.04 ps | 3.39 ps | 343 s |
| tile, trim DAC (e54a73d) | 4.09 ps | 3.73 ps | 3.48 ps | 1,469 s |

At word 48 the DAC's nominal outputs at tt were 1.0069 V and 0.32313 V, the typed values then. The rise comes from the DAC's own devices, which draw mismatch in each sample and move VCTRLP by 2.8 to 3.6 mV (sigma) in each channel. At a fixed word that draw stays in the stage figure, where the trim of a part removes it, and each sample costs 2.6 to 4.3 times the CPU. The decks therefore keep the typed voltages. The open point is that they are typed rather than taken from the design; a bench that drives trim_dac and removes each channel's common shift, as the trim does, would close it and was not built.
