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

## make sweep-split, 2026-12-23, commit 5aacbfd

`signoff sim records/blocks.toml model pnoise --corner tt --schematic --at split=0,1,2,3 -j 1 --out build/sweep_ring`: finished

```
row phase_noise, met on the schematic: -113.77 dBc/Hz (at most -102) at tt split=3.0; 4 values from -126.12 to -113.77
row phase_noise_stretch, met on the schematic: -113.77 dBc/Hz (at most -108) at tt split=3.0; 4 values from -126.12 to -113.77
row model_agreement, met on the schematic: 0.3639 deg (at most 1.5) at tt split=0.0; 4 values from 0.2176 to 0.3639
```

`signoff sim records/blocks.toml model pnoise --corner tt --schematic --at split=0,1,2,3 -j 1 --at ring=0 --out build/sweep_ground`: FAILED (exit 1)

```
row phase_noise, met on the schematic: -114.6 dBc/Hz (at most -102) at tt ring=0.0 split=3.0; 4 values from -126.11 to -114.6
row phase_noise_stretch, met on the schematic: -114.6 dBc/Hz (at most -108) at tt ring=0.0 split=3.0; 4 values from -126.11 to -114.6
row model_agreement, missed on the schematic: 13.7573 deg (at most 1.5) at tt ring=0.0 split=0.0; 4 values from 1.2332 to 13.757, 3 outside
```

`python3 records/sweep_split.py build/sweep_ring build/sweep_ground doc/sweep_split.png`: finished

```
sweep tt: both curves on the schematic core, because the extracted core holds the ring inside its flat netlist and cannot have it moved; 50 fF on t1p for the spacing
| coupling | s[1:0] | share % | spacing, transistors (deg) | spacing, model (deg) | phase noise, transistors (dBc/Hz) | phase noise, Leeson (dBc/Hz) | f (GHz) |
|---|---|---|---|---|---|---|---|
| ring | 0 | 9.5 | 4.40 | 4.04 | -121.5 | -127.2 | 2.5424 |
| ring | 1 | 19.1 | 3.81 | 3.57 | -126.1 | -126.6 | 2.5499 |
| ring | 2 | 29.1 | 3.34 | 3.12 | -121.2 | -125.5 | 2.5567 |
| ring | 3 | 39.6 | 2.93 | 2.64 | -113.8 | -123.5 | 2.5628 |
| Cc to ground | 0 | 9.5 | 23.67 | 37.43 | -120.9 | -127.1 | 2.5426 |
| Cc to ground | 1 | 19.1 | 11.96 | 14.75 | -126.1 | -126.6 | 2.5513 |
| Cc to ground | 2 | 29.2 | 7.28 | 9.03 | -122.1 | -125.4 | 2.5581 |
| Cc to ground | 3 | 39.6 | 5.20 | 6.43 | -114.6 | -123.5 | 2.5645 |
```
