# la1's swing read through the offset loop

The model bench's first fits gave la1 a swing of 249 to 367 mV over the corners against 507 to 594 mV for la2 to la4, although the four stages are the same cell. la1's DC sweep had opened la2's break so that the offset loop would not correct la1's output, but every drive source hangs off the one sweep node, so la2's input was swept too. la2 to la4 then drove osc, which injected at la1's outputs against the sweep and flattened la1's transfer to a slope of 1.25 near zero, with a dead band of about 40 mV.

For la1's sweep, la2's drive is now set to the operating point alone by altering its sweep gain to 0, and restored before la2's own runs. la1 then reads 456 to 530 mV, with a slope of about 3.2 near zero like the later stages. Its AC fit and the model's bandwidth did not change, because the swing only sets the tanh limit.

Found by reading dc_la1.txt of the model bench at tt (`signoff sim signoff/krait_rx.toml model --corner tt --samples 0`).
