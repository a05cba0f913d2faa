# Behavioural stand-ins

One file a leaf block, with the block's ports and explicit delays, used only to close the lane
at tt before the transistor blocks existed (`benches/lane.py --dev --behavioural all`). They
are not the design: `circuits/NAME.sp` is. A stand-in is kept only while it stays true to its
transistor block and something uses it.
