# TONMIR: build the primitives, test them and sign them off

CARGO ?= cargo
TONMIR := target/release/tonmir
CELLS := pair_n pair_p pair_n_abab pair_n2 mir_simple_n mir_cas_n mir_ws mir_ws_p mir_ws_fold mir_ws_ring ring_p rbeta res_wide cdec cap_small
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
PYTEST ?= /usr/bin/python3 -m pytest
MC_STARTUP_SEED = 70913
MC_STARTUP_CORNERS = sf_cold_low,ss_cold_low,ss_hot_low,ff_cold_low_rhigh,tt
MC_MISMATCH_SEED = 18251
MIRROR_RING_SED = sed -e '1s|.*|* mirror_ring: the mirror bench on mir_ws_ring (written from mirror.sp by make tests/cases/mirror_ring.sp)|' \
	-e 's|^XDUT \(.*\) mir_ws$$|XDUT \1 mir_ws_ring|'

.PHONY: all bias bias-layout bias-cell floorplan crossings mc-startup mc bench test check-lef check-rings check-contacts tonmir cells $(CELLS) signoff pending release-check check-xschem datasheet review-mws lock clean

all: cells

# The main job: draws the block from the committed sizing and signs it off on its extracted layout
bias: bias-cell
	signoff run signoff/bias.toml; status=$$?; \
	echo; cat build/signoff/bias/spec/table.md; \
	echo; echo "Open items (signoff/pending):"; cat signoff/pending; \
	exit $$status

# Current, supply, compliance and start-up benches of the extracted block at all 40 crossings, through
# signoff/crossings.toml (not run in CI); make crossings JOBS=4
crossings: bias-cell
	python3 tests/crossings.py --check-config
	corners=$$(python3 tests/crossings.py --corners) || exit 1; \
	bash -c "set -o pipefail; signoff sim signoff/crossings.toml current supply compliance startup --corner $$corners \
		--samples 0 --out build/crossings $(if $(JOBS),-j $(JOBS)) 2>&1 | tee build/crossings.sim.txt"; \
	status=$$?; \
	mv build/crossings.sim.txt build/crossings/sim.txt && python3 tests/crossings.py build/crossings && exit $$status

# signoff sim of a bench on 300 Monte Carlo samples into build/OUT, on the extracted layout (on the
# schematic with SCHEMATIC=1), then its table script; signoff
# empties build/OUT when it starts and refuses a folder with files it did not write, so the log is
# kept beside the folder during the run and moved in afterwards. The table is printed even when
# signoff fails, because a lost run or a missed row is what it reports.
# $(1) bench, $(2) more options, $(3) seed, $(4) OUT, $(5) table script
define monte_carlo
bash -c 'set -o pipefail; signoff sim signoff/bias.toml $(1) $(if $(SCHEMATIC),--schematic) $(2) --samples 300 --seed $(3) \
	--out build/$(4) $(if $(JOBS),-j $(JOBS)) 2>&1 | tee build/$(4).sim.txt'; \
status=$$?; \
mv build/$(4).sim.txt build/$(4)/sim.txt && python3 tests/$(5) build/$(4) && exit $$status
endef

# Start-up bench on 300 Monte Carlo samples at five corners, as a table for docs/bias.md (not run in CI); make mc-startup JOBS=3
mc-startup: bias-cell
	$(call monte_carlo,startup,--corner $(MC_STARTUP_CORNERS),$(MC_STARTUP_SEED),mc_startup,startup_table.py)

# Mismatch bench on 300 Monte Carlo samples at its five corners, with sigma, mean and mean less 5 sigma of each sink (not run in CI); make mc JOBS=6
mc: bias-cell
	$(call monte_carlo,mismatch,,$(MC_MISMATCH_SEED),mc_mismatch,mismatch_table.py)

# The picture of the block's floorplan in docs/bias.md, from its GDS
floorplan: bias-layout
	$(KLAYOUT_PYTHON) docs/figures/floorplan.py build/bias/bias.gds docs/figures/bias_floorplan.png --width 1400

# The block's layout, LEF, netlist and intent, from sizing/bias.toml as sizing/size_bias.py wrote it
bias-layout: tonmir
	$(TONMIR) bias --sizing sizing/bias.toml --out build/bias

# The same, and the netlist that signoff/bias.toml simulates, made afresh each time: signoff's extraction
# of the layout (capacitance only, through signoff/bias-magic.toml, which names no netlist of ours), its
# parallel fingers merged by extract/merge_parallel.py (docs/budget.md, The merged netlist). signoff
# extract refuses a layout that does not match its schematic, so a fault of the layout builds
# bias-layout alone and is judged by DRC, LVS or the ring check, none of which reads this netlist.
bias-cell: bias-layout
	signoff extract signoff/bias-magic.toml bias
	python3 extract/merge_parallel.py build/extracted/bias.spice build/bias/bias_merged.spice

# The mirror bench on the ringed mirror, typed out from the mirror bench
tests/cases/mirror_ring.sp: tests/cases/mirror.sp
	$(MIRROR_RING_SED) $< > $@

# Generation time of the README's cells beside the kit's Magic generator (not run in CI)
bench: tonmir
	python3 bench/generation.py

test:
	$(CARGO) test --locked --release
	python3 tests/pair_bench.py
	python3 tests/mirror_bench.py
	$(MIRROR_RING_SED) tests/cases/mirror.sp | cmp - tests/cases/mirror_ring.sp
	python3 tests/passive_bench.py
	python3 tests/sizing_test.py
	python3 tests/bias_bench.py
	python3 tests/mismatch_test.py
	$(PYTEST) -q tests/test_startup_post.py tests/test_loop_states.py tests/test_startup_table.py tests/test_mismatch_table.py tests/test_area.py tests/test_reduce_rc.py tests/test_merge_parallel.py tests/test_crossings.py tests/test_release_check.py tests/test_datasheet.py
	python3 tests/crossings.py --self-test
	python3 tests/crossings.py --check-config
	$(MAKE) cells
	PYTHON_EXE=$(KLAYOUT_PYTHON) $(PYTEST) -q tests/test_rings_dummies.py tests/test_poly_contacts.py
	$(MAKE) check-rings
	$(MAKE) check-contacts
	$(MAKE) check-lef
	$(MAKE) check-xschem

# Every built LEF read by OpenROAD and by Magic, after the kit's technology LEF
check-lef: cells bias-layout
	python3 tests/lef_readers.py $(addprefix build/,$(CELLS)) build/bias

# The block's symbol in its xschem testbench: netlisted by xschem without a display and run at tt
check-xschem: bias-layout
	python3 tests/xschem_test.py

# Every guard ring closed and every matched row with its dummies, on each built cell
check-rings: cells bias-layout
	$(KLAYOUT_PYTHON) checks/rings_dummies.py $(addprefix build/,$(CELLS)) build/bias

# NPC around every contact on poly (licon.15), on each built cell: signoff's decks don't check it
check-contacts: cells bias-layout
	$(KLAYOUT_PYTHON) checks/poly_contacts.py $(addprefix build/,$(CELLS)) build/bias

tonmir:
	$(CARGO) build --locked --release --quiet

# Cells of signoff/prims.toml; a fault's build remakes only its own cell
pair_n: tonmir
	$(TONMIR) pair --dev nfet_01v8 --w 2 --l 1 --fingers 4 --pattern ABBA --dummies 1 --out build/pair_n

pair_p: tonmir
	$(TONMIR) pair --dev pfet_01v8 --w 2 --l 1 --fingers 4 --pattern ABBA --dummies 1 --out build/pair_p

# The interdigitated pattern, so LVS sees both one-row patterns
pair_n_abab: tonmir
	$(TONMIR) pair --dev nfet_01v8 --w 2 --l 1 --fingers 4 --pattern ABAB --dummies 1 --out build/pair_n_abab

# ABBA over BAAB, the placement of the mirrors' rails in two rows
pair_n2: tonmir
	$(TONMIR) pair --dev nfet_01v8 --w 2 --l 1 --fingers 8 --pattern ABBA --rows 2 --dummies 1 --out build/pair_n2

mir_simple_n: tonmir
	$(TONMIR) mirror --kind simple --dev nfet_01v8 --ratio 1:1:1:1:1 --l 1 --dummies 1 --out build/mir_simple_n

mir_cas_n: tonmir
	$(TONMIR) mirror --kind cascode --dev nfet_01v8 --ratio 1:1:1:1:1 --l 1 --dummies 1 --out build/mir_cas_n

mir_ws: tonmir
	$(TONMIR) mirror --kind wide-swing --dev nfet_01v8 --ratio 1:1:1:1:1 --l 1 --dummies 1 --out build/mir_ws

mir_ws_p: tonmir
	$(TONMIR) mirror --kind wide-swing --dev pfet_01v8 --ratio 1:1:1:1:1 --l 1 --dummies 1 --out build/mir_ws_p

# The rails of mir_ws over two rows, the upper one mirrored
mir_ws_fold: tonmir
	$(TONMIR) mirror --kind wide-swing --dev nfet_01v8 --ratio 1:1:1:1:1 --l 1 --dummies 1 --rail-rows 2 --out build/mir_ws_fold

# The README's ring: p-tap on B around the wide-swing mirror
mir_ws_ring: mir_ws
	$(TONMIR) ring --kind ptap --around build/mir_ws --out build/mir_ws_ring

# An n-tap ring whose well takes in the PMOS pair's own
ring_p: pair_p
	$(TONMIR) ring --kind ntap --around build/pair_p --out build/ring_p

rbeta: tonmir
	$(TONMIR) res --dev res_xhigh_po --squares 20 --segments 4 --dummies 2 --out build/rbeta

# A wider, odd chain, whose far end is at the top
res_wide: tonmir
	$(TONMIR) res --dev res_xhigh_po --w 1.41 --squares 9 --segments 3 --dummies 1 --out build/res_wide

cdec: tonmir
	$(TONMIR) cap --dev cap_mim_m3_1 --units 4 --out build/cdec

# A grid with a short last row
cap_small: tonmir
	$(TONMIR) cap --dev cap_mim_m3_1 --units 3 --unit 4 --out build/cap_small

cells: $(CELLS)

signoff: cells
	signoff run signoff/prims.toml
	signoff run signoff/bias.toml

pending:
	@cat signoff/pending

# The datasheet and its figures from the sign-off run in build/signoff/bias and signoff sim runs of
# signoff/datasheet.toml (not run in CI); make datasheet JOBS=2
datasheet:
	/usr/bin/python3 tools/datasheet.py $(if $(JOBS),--jobs $(JOBS))

# The block under signoff's release bars (not run in CI). It fails unless signoff ends SIGNOFF PASS and
# signoff/pending holds no row, and lists the rows that stand in the way.
release-check: bias-cell
	rm -f build/release-check.txt; signoff run signoff/bias.toml --release | tee build/release-check.txt; \
	python3 tests/release_check.py build/release-check.txt signoff/pending

# Review case 3: MWS overdrive at ib = iref/4 and at ib = iref, one device at tt
review-mws:
	mkdir -p build/review
	sed "s|@PDK_ROOT@|$(PDK_ROOT)|" tests/cases/review/mws_overdrive.sp > build/review/mws_overdrive.sp
	cd build/review && ngspice -b mws_overdrive.sp

# Copies of the locked specification (never run in CI)
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
