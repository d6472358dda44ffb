# Figures not yet met

The one list of design figures the library does not meet yet (issue 13). `make check` prints this
file whole before its closing line; no release is cut while the table holds a row.

The stages that measure figures read the table (`flow/open_list.py`): `widths` (`flow/widths.py`,
every cell's width against its kit counterpart) and `cmpffe` (`flow/spice/cmpffe.py`, the stated
requirements of `cells/cmpffe/DESIGN.md` at tt, ss and ff, ids `cmpffe_sch|cmpffe_ext <corner>
vbias|ibias|standby|threshold|pulse`). A figure missed and not listed fails the check; so does a
row whose figure is now met, a row whose target or measured value is not the check's, and a row
no stage measures. Only design targets (width, area, delay, energy, threshold and the like) may be
rows: a sign-off result (DRC, LVS, function, a view that disagrees with simulation) is never one,
and the parser refuses it (stage `open`).

| id | figure | target | measured | command | issue |
|---|---|---|---|---|---|
| `widths cf__mux4_2` | width of cf__mux4_2 in 0.46 um sites | <= 18 sites (the kit's sky130_fd_sc_hd__mux4_2) | 20 sites (cells/mux/DESIGN.md, MUX4: no plan of the kit's circuit routes in 19) | `python3 flow/widths.py --widths build/cells/widths.txt --kit-lef $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef --open OPEN.md` | 3 |
