# Fit band of a stage that never falls 3 dB

The model bench on a copy of the project with the planted pair-length fault (la_stage input pair at L = 1.5 um) stopped with "the response never falls to 0.708 of its value". The fault's pair has ten times the gate-drain capacitance, which feeds the input through to the output, so la4's response (loaded by the driver) rises to 1.8 near 1 GHz and stays above 1.3 up to 20 GHz against 1.6 at 50 MHz. The fit band ended at the block's own -3 dB point, which this block does not have.

The band now ends at the block's own -3 dB point or at 10 GHz, whichever comes first. Under the fault the bench then reads a model bandwidth of 280.5 MHz against the transistors' 298.6 MHz at tt (`signoff sim signoff/krait_rx.toml model --corner tt --samples 0` on the patched copy, extracted TIA), and on the clean design nothing changes, because every block falls 3 dB below 7 GHz.

Covered by fit-band-rising in tests/unit/model_fit.test.
