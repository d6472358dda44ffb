# crossfinger-cells

SKY130 standard cells drawn from Rust code: library `crossfinger_sky130`, cells `cf__<function>_<drive>`.

## Set-up on a fresh machine

```sh
make            # builds every cell and view into build/
make check      # runs the whole check; ends with `N passed, N failed`, non-zero on failure
```

`.ci/run` installs what is missing (apt, cargo) and calls `make check`.
The machine needs the sky130A kit at `$PDK_ROOT` (default `/opt/pdk`) and a Python with the
`klayout` module at `$PYTHON_EXE` (default `/opt/eda/bin/python`) for the kit's KLayout deck.

## Tree

| path | what |
|---|---|
| `src/geom` | `Nm` (integer nm), `Point`, `Rect`, flat `Layout`, `Region` booleans |
| `src/tech` | layers (GDS numbers, Magic names) and `rules.rs`: design rules as named data with kit rule IDs |
| `src/pcell` | `Mos`/`DiffStrip` (fingered `nfet_01v8`, `pfet_01v8_hvt`, shared diffusion), `Tap`, `GuardRing`, `ViaStack` |
| `src/emit` | GDS (gds21), Magic `.mag` (our writer), staging writes (nothing half-written) |
| `src/gallery.rs` | the PCell gallery read from `tests/cases/gallery.txt` |
| `src/damage.rs` | damaged copies for the checks to catch |
| `src/bin/crossfinger.rs` | the command line |
| `flow/magic`, `flow/klayout`, `flow/netgen` | sign-off scripts by tool; `flow/signoff.py` runs them on a cell set |
| `tests/cases` | test inputs we write |

## Dependencies

`gds21` and `lef21` are pinned to `=3.0.0-pre.2`, the version crates.io serves. Known limits of
lef21 pre.2 (writes `MACRO name ;` with a stray semicolon, cannot write PATH shapes): our LEF
writer uses RECT shapes only and fixes the MACRO line after writing.

## Command line

```sh
crossfinger gallery tests/cases/gallery.txt --out build/gallery
crossfinger mos --device nfet_01v8 --w 0.42 --l 0.15 --nf 2 [--variant alone|ring|pair] --out DIR
crossfinger damage shift|nocontact|refw|magrect --from DIR --cell NAME --out DIR
crossfinger rules      # the design rules the generators use, with kit IDs
```

Bad input stops with the rule and value, e.g. `diff/tap.2: W 0.3 um < 0.42 um`, exits non-zero
and leaves nothing in the output folder (views are written into `DIR.partial` and renamed).
