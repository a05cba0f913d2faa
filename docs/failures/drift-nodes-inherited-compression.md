# drift: the box corners' linear pulses took the record's compression

## Seen
Branch i15-fe's report (2026-12-22): model/plant.py builds each drift node's front end as the record's
top level updated by the node's own keys, so once the record's pulse became a Wiener fit
(compress_per_v2 about -0.6 to -1.0 /V^2) every node inherited that cubic while its pulse
(benches/blocks/drift.py) was still a linear fit. Found by reading the code; no run printed a
figure on it before the mend.

## Cause
The corners' pulses and the record's pulse were fitted by different models, and the plant's merge
filled the node's missing key from the top level.

## Fix
drift.py fits each corner at the record's boost code with the same Wiener fit and stores the
corner's own compress_per_v2 (commit ed1b429); docs/model-interface.md says so.

## Figure after
Bench model at tt / ss / ff with the mend (clean-clone CI run of 2971c0b from 2026-12-22T02:15Z):
drift_errors 0, drift_margin_min_mv 37.6 / 42.0 / 32.6 mV.
