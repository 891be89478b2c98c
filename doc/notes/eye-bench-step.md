# Eye bench step lengthened to 20 ps

The eye bench ran with a maximum step of 5 ps, which made it about 45 s a run and most of the sign-off's time. With loss of signal, squelch and tracking benches added, the whole run no longer fitted its budget.

The eye bench was run with 5, 10 and 20 ps at tt and with 5 and 20 ps at the cold corner, on the extracted TIA, outside sign-off (`signoff sim` with copies of the deck that differ only in the step). The figures are listed in the following table.

| Corner, mean, condition | Eye at 5 ps (mV) | Eye at 20 ps (mV) | Jitter at 5 ps (UI) | Jitter at 20 ps (UI) |
|---|---|---|---|---|
| tt, 10 uA | 514.85 | 514.86 | 0.0217 | 0.0217 |
| tt, 200 uA | 514.80 | 514.81 | 0.0194 | 0.0194 |
| cold, 200 uA | 503.74 | 503.43 | 0.0466 | 0.0464 |
| cold, 200 uA, 1.25 Gb/s | 491.57 | 491.19 | 0.0645 | 0.0643 |
| cold, 200 uA, 200 uA p-p | 501.40 | 501.36 | 0.1236 | 0.1236 |

Every eye agrees within 0.4 mV and every jitter figure within 0.0002 UI, against the 1 mV and 0.005 UI allowed, and bit errors stay at 0. The eye bench now runs with a 20 ps maximum step, which takes about 15 s a run in place of 42 s. At 10 ps the tt figures were the same as at 20 ps.
