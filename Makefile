# crossfinger-cells: `make` builds every cell and view; `make check` runs the whole check.
SHELL := bash
.SHELLFLAGS := -eu -o pipefail -c
NPROC := $(shell nproc)
MAKEFLAGS += -j$(NPROC)
CF := target/release/crossfinger
B := build
CHK := $(B)/check
PY := python3
EDA_PY := $(or $(PYTHON_EXE),/opt/eda/bin/python)

.PHONY: all gallery cells check clean
all: gallery cells

$(CF): $(shell find src -name '*.rs') Cargo.toml Cargo.lock
	cargo build --release --quiet

gallery: $(B)/gallery/cells.txt
$(B)/gallery/cells.txt: $(CF) tests/cases/gallery.txt
	$(CF) gallery tests/cases/gallery.txt --out $(B)/gallery

# The library's cells, and the contexts DRC sees them in (between taps, abutment array).
cells: $(B)/cells/tapped.gds
$(B)/cells/cells.txt: $(CF)
	$(CF) cells --out $(B)/cells
$(B)/cells/tapped.gds: $(B)/cells/cells.txt flow/klayout/rows.py
	$(EDA_PY) flow/klayout/rows.py $(B)/cells/array.gds $(B)/cells/cells.txt $@ $(B)/cells/drc_cells.txt

# ---------------------------------------------------------------- the check
# Every stage writes PASS/FAIL lines into $(CHK)/<stage>/results.txt; `summary` adds them up.
RESULTS := $(CHK)/cargo/results.txt $(CHK)/determinism/results.txt $(CHK)/gallery/results.txt \
	$(CHK)/d_shift/results.txt $(CHK)/d_nocontact/results.txt $(CHK)/d_refw/results.txt \
	$(CHK)/d_magrect/results.txt $(CHK)/cells/results.txt $(CHK)/cells_sim/results.txt \
	$(CHK)/d_mux2swap/results.txt $(CHK)/d_mux2swap_sim/results.txt $(CHK)/compare/results.txt

check:
	rm -rf $(CHK)
	$(MAKE) --no-print-directory -k $(RESULTS) || true
	$(PY) flow/summary.py $(RESULTS)

$(CHK)/cargo/results.txt: $(CF)
	mkdir -p $(@D)
	cargo test --release 2>&1 | tee $(@D)/log.txt | grep -E '^test .* \.\.\. ' \
	  | sed -E 's/^test (.*) \.\.\. ok$$/PASS cargo \1/; s/^test (.*) \.\.\. (FAILED|ignored)$$/FAIL cargo \1 \2/' > $@ || true
	grep -q 'test result' $(@D)/log.txt || echo "FAIL cargo test did not run" >> $@
	if cargo fmt --check >/dev/null 2>&1; then echo "PASS cargo fmt --check" >> $@; else echo "FAIL cargo fmt --check: run cargo fmt" >> $@; fi
	if cargo clippy --release --all-targets -- -D warnings >$(@D)/clippy.txt 2>&1; then echo "PASS cargo clippy -D warnings" >> $@; \
	  else echo "FAIL cargo clippy -D warnings: $$(grep -m1 -E '^(warning|error)' $(@D)/clippy.txt)" >> $@; fi

# Two builds give byte-identical GDS and .mag; and the comparison notices one changed byte.
$(CHK)/determinism/results.txt: $(CF) tests/cases/gallery.txt
	mkdir -p $(@D)
	$(CF) gallery tests/cases/gallery.txt --out $(@D)/a 2>/dev/null
	$(CF) gallery tests/cases/gallery.txt --out $(@D)/b 2>/dev/null
	flow/same_build.sh $(@D)/a $(@D)/b > $@
	$(CF) cells --out $(@D)/ca 2>/dev/null
	$(CF) cells --out $(@D)/cb 2>/dev/null
	flow/same_build.sh $(@D)/ca $(@D)/cb | sed 's/^\(PASS\|FAIL\) determinism/\1 determinism cells/' >> $@
	cp -r $(@D)/b $(@D)/damaged && printf '\x01' | dd of=$(@D)/damaged/gds/ptap_len1p0.gds bs=1 seek=200 conv=notrunc status=none
	if flow/same_build.sh $(@D)/a $(@D)/damaged >/dev/null; then echo "FAIL determinism damaged copy not caught" >> $@; \
	  else echo "PASS determinism damaged copy caught" >> $@; fi

$(CHK)/gallery/results.txt: $(B)/gallery/cells.txt
	$(PY) flow/signoff.py $(B)/gallery $(@D)

$(CHK)/cells/results.txt: $(B)/cells/tapped.gds $(wildcard cells/*/*.spice)
	$(PY) flow/signoff.py $(B)/cells $(@D) --drc-gds $(B)/cells/tapped.gds --drc-top drc_array \
	  --drc-cells $(B)/cells/drc_cells.txt --ref-dir cells/mux --xor-layers $$($(PY) -c 'import sys; sys.path.insert(0,"flow"); import signoff; print(signoff.XOR_DRAWN)')

# Extracted cells with parasitics in ngspice against their Verilog models, tt and ss.
$(CHK)/cells_sim/results.txt: $(B)/cells/cells.txt $(wildcard cells/*/*.v) flow/spice/funcsim.py
	flow/magic/cap.sh $(B)/cells/array.gds $(B)/cells/cells.txt $(@D)/ext
	$(PY) flow/spice/funcsim.py --cells $(B)/cells/cells.txt --netlists $(@D)/ext --models cells/mux --out $(@D)

# reports/compare.md: area, delay, energy beside the kit's Liberty numbers.
$(CHK)/compare/results.txt: $(CHK)/cells_sim/results.txt flow/spice/compare.py flow/spice/liberty.py
	mkdir -p $(@D)
	$(PY) flow/spice/compare.py --cells $(B)/cells/cells.txt --netlists $(CHK)/cells_sim/ext --models cells/mux \
	  --widths $(B)/cells/widths.txt --out reports/compare.md --work $(@D) > $(@D)/log.txt
	n=$$(grep -c '^| cf__' reports/compare.md); m=$$(wc -l < $(B)/cells/cells.txt); \
	if [ "$$n" = "$$m" ]; then echo "PASS compare reports/compare.md has all $$m cells" > $@; \
	else echo "FAIL compare reports/compare.md has $$n of $$m cells" > $@; fi

# Planted fault: MUX2 with S swapped with A0 must fail LVS and simulation.
$(CHK)/d_mux2swap/set/cells.txt: $(B)/cells/cells.txt
	mkdir -p $(CHK)/d_mux2swap && $(CF) damage swap:S,A0 --from $(B)/cells --cell cf__mux2_1 --out $(@D) 2>$(CHK)/d_mux2swap.damage.log
$(CHK)/d_mux2swap/results.txt: $(CHK)/d_mux2swap/set/cells.txt
	$(PY) flow/signoff.py $(<D) $(@D) --name d_mux2swap --checks lvs --expect lvs=FAIL --ref-dir cells/mux
$(CHK)/d_mux2swap_sim/results.txt: $(CHK)/d_mux2swap/set/cells.txt
	flow/magic/cap.sh $(<D)/array.gds $< $(@D)/ext
	$(PY) flow/spice/funcsim.py --cells $< --netlists $(@D)/ext --models cells/mux --out $(@D) --name d_mux2swap_sim --expect-fail

# Damaged copies: each must be caught by the check named in --expect.
DMG = $(CF) damage $(1) --from $(B)/gallery --cell $(2) --out $(CHK)/$(3)/set 2>$(CHK)/$(3).damage.log
$(CHK)/d_shift/results.txt: $(B)/gallery/cells.txt
	mkdir -p $(@D) && $(call DMG,shift,nfet_01v8_w0p42_l0p15_nf1_ring,d_shift)
	$(PY) flow/signoff.py $(@D)/set $(@D) --name d_shift --checks mdrc,kdrc --expect mdrc=FAIL,kdrc=FAIL
$(CHK)/d_nocontact/results.txt: $(B)/gallery/cells.txt
	mkdir -p $(@D) && $(call DMG,nocontact,nfet_01v8_w0p42_l0p15_nf1_alone,d_nocontact)
	$(PY) flow/signoff.py $(@D)/set $(@D) --name d_nocontact --checks lvs --expect lvs=FAIL
$(CHK)/d_refw/results.txt: $(B)/gallery/cells.txt
	mkdir -p $(@D) && $(call DMG,refw,pfet_01v8_hvt_w1p0_l0p15_nf2_alone,d_refw)
	$(PY) flow/signoff.py $(@D)/set $(@D) --name d_refw --checks lvs --expect lvs=FAIL
$(CHK)/d_magrect/results.txt: $(B)/gallery/cells.txt
	mkdir -p $(@D) && $(call DMG,magrect,nfet_01v8_w0p65_l0p15_nf2_alone,d_magrect)
	$(PY) flow/signoff.py $(@D)/set $(@D) --name d_magrect --checks xor --expect xor=FAIL

clean:
	rm -rf $(B)
