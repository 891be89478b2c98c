# Tracking pass of the block deck stopped on a jump

The block deck was to run in tracking (track_forced=1) for the TIA and la1 alone and skip the rest with a goto out of an if block. ngspice stopped with "label finish not found" in both passes, because a label is not seen from inside a control block, and the model bench failed at tt.

The part that only acquisition needs now sits inside one if block, with no jump. Both passes then ran to "model_blocks = done" in the model bench at tt.
