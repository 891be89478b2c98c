# Tracking window taken too soon after the change to tracking

The tracking bench first measured its window 270 ns after the logic switched the loops to tracking, and read 0.27 UI of jitter at tt with a 100 uA mean. At the switch the loops keep the wander that they had in acquisition, and they lose it only with the tracking time constant of about 3 us, so the window still carried most of it.

The window now starts 3.7 us after the switch. The stream starts 5000 bits ahead of bit 968 of 2^15-1, the first bit of the window that the model finds worst at tt, and the window reads 0.0432 UI with no bit error.

The figures come from the tracking bench at tt (extracted TIA, other blocks schematic).
