# Model bench without the logic cell in its chain deck

After the logic bridges joined the top cell, `signoff sim signoff/krait_rx.toml model --corner tt --samples 0 -j 1` stopped at the transistors' chain deck with "unknown subckt: xdut.xlogic ... logic_io", and the model_agreement row gave no value. The block deck had been given the cells that sign-off does not list (logic_io among them), but the chain deck was still written from the listed cells and the top cell alone.

The chain deck now takes the same unlisted cells as the block deck. The same call then read 1044.9 MHz on transistors against 1055.3 MHz for the model (bw_error_pct 0.999).
