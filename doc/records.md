# Records

Runs too long for CI, each written here by `records/record.py` from the make target named in
its heading, failures included. From the first record of 2026-12-23 on, the core (three stages,
the ring and three banks) is simulated from its extracted layout and every other block from its
schematic; each heading names the commit that was run.

## make mismatch-long, 2026-12-23, commit 348cd89

`signoff sim signoff/lagrim.toml mismatch --corner tt --samples 300 -j 4`: finished

```
row spacing_mismatch, met on the schematic: 0.7044858 deg (at most 1.5) at tt, sigma of 300 samples
```
