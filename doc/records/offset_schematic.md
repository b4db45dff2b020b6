Offset sigma on the schematic core: 2.999 mV at worst (2.991 mV at tt cm=0.2, sigma of 30 samples, 2.999 mV at tt cm=0.6, sigma of 30 samples), from `signoff sim signoff/comparator.toml offset --schematic` of 2026-12-24 09:02 UTC on commit 9111e1e with local changes. Written by `make offset-schematic` (scripts/record_offset.py).
