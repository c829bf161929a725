# Cells, layouts and sign-off of the llatrit trit cell.

# Each signed-off variant is a sizing: first has N1, N3 and P2 on the mid rail, and sized is the one that make
# size searches for and proves. sizing/rail.toml, every body on its rail, stays as a case of the tests.
VARIANT ?= first
VARIANTS := first sized
SIZED := sized
SIZING ?= sizing/$(VARIANT).toml
PYTHON ?= .venv/bin/python
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
JOBS ?= $(shell nproc)
VENV_PATH := PATH=$(CURDIR)/.venv/bin:$$PATH
GDS ?= build/$(VARIANT)/gds
# cells that signoff checks for DRC and LVS only: the body choices, a sizing with every kind of stack, and on
# the dense cell a sizing of mixed widths and lengths and one of stacks
LAYOUT_ONLY := build/$(VARIANT)/layout_only
STACKED ?= tests/cases/stacked.toml
DENSE_CASES ?= dense_wide dense_stacked
# the 3 x 3 block of dense tiles in every flip, and the 9 x 9 tiling that the rules and the area per trit use
BLOCK_SIZING ?= sizing/$(SIZED).toml
# the binary 6T cell, its 3 x 3 block and its 9 x 9 tiling, the reference for the area per trit
BINARY ?= sizing/binary.toml
# the bare tile, which has no ties and is drawn apart from the cells for its LEF, so that make rules leaves it out
TILE = $(GDS)/tile
LEF ?= build/$(VARIANT)/lef
BODIES ?= all

.PHONY: all venv kit cells rebuild layout loads periphery blocks periphery-studies picture tables predict beside size study bench signoff mc test area rules lef symbol \
	periphery-views verilog datasheet clean

all: rebuild layout

venv: .venv/.installed

.venv/.installed: pyproject.toml
	python3 -m venv .venv
	PIP_DISABLE_PIP_VERSION_CHECK=1 .venv/bin/pip install -q -e ".[test,plot]"
	touch $@

# the kit's ngspice and klayout folders under PDK_ROOT, checked before anything uses them
kit: venv
	$(PYTHON) -m llatrit kit

# the committed netlists, after a change of sizing
cells: venv
	$(PYTHON) -m llatrit netlist $(SIZING) --out cells/$(VARIANT)

# fresh netlists, which signoff holds to the committed ones, and those of the layout-only cells
rebuild: venv
	$(PYTHON) -m llatrit netlist $(SIZING) --out build/$(VARIANT)/cells --bodies $(LAYOUT_ONLY)
	$(if $(BLOCK_SIZING),$(PYTHON) -m llatrit netlist $(BLOCK_SIZING) --out $(LAYOUT_ONLY)/block_cells --block $(LAYOUT_ONLY))
	$(PYTHON) -m llatrit netlist $(STACKED) --out $(LAYOUT_ONLY) --suffix _stacked
	$(foreach case,$(DENSE_CASES),$(PYTHON) -m llatrit netlist tests/cases/$(case).toml --out $(LAYOUT_ONLY) --suffix _$(case) &&) true

# The kit's PCell library writes its preprocessed modules to fixed names in TMPDIR, so layouts built at
# the same time (as signoff's faults do) each get a folder of their own. FLOORPLAN=auto draws trit_buffer and
# trit_cell as the dense two-row cell wherever the sizing allows it and on the row floorplan elsewhere, dense
# insists on the dense cell, and rows keeps the row floorplan. Each is drawn once, on the floorplan that
# dense_layout.py --which names; the layout-only cells stay on the row floorplan.
FLOORPLAN ?= auto

layout: kit
	mkdir -p $(GDS) build/tmp
	cells=$$($(if $(filter-out rows,$(FLOORPLAN)),$(PYTHON) layout/dense_layout.py $(SIZING) --floorplan $(FLOORPLAN) --which,echo rows)) && \
	folder=$$(mktemp -d $(CURDIR)/build/tmp/klayout.XXXXXX) && \
	KLAYOUT_PATH=$(KLAYOUT_PATH) TMPDIR=$$folder klayout -zz -r layout/trit_layout.py -rd sizing=$(SIZING) -rd out=$(GDS) -rd bodies=$(BODIES) -rd cells=$$cells \
	$(if $(STACKED),&& KLAYOUT_PATH=$(KLAYOUT_PATH) TMPDIR=$$folder klayout -zz -r layout/trit_layout.py -rd sizing=$(STACKED) -rd out=$(GDS) -rd suffix=_stacked); \
	status=$$?; rm -rf $$folder; exit $$status
	$(if $(filter-out rows,$(FLOORPLAN)),$(PYTHON) layout/dense_layout.py $(SIZING) --out $(GDS) --floorplan $(FLOORPLAN))
	$(if $(BLOCK_SIZING),$(PYTHON) layout/dense_layout.py $(BLOCK_SIZING) --out $(GDS) --floorplan auto --blocks --suffix _blocks)
	$(if $(BLOCK_SIZING),$(PYTHON) layout/dense_layout.py $(BLOCK_SIZING) --out $(TILE) --floorplan auto --tile)
	$(foreach case,$(DENSE_CASES),$(PYTHON) layout/dense_layout.py tests/cases/$(case).toml --out $(GDS) --floorplan dense --suffix _$(case) &&) true
	$(if $(BINARY),$(PYTHON) layout/binary_layout.py $(BINARY) --out $(GDS) --netlists $(LAYOUT_ONLY))

# doc/dense_cell.png: the sized sizing on the row floorplan and on the dense cell, and doc/tiles.png and
# doc/blocks.png: the trit and 6T tiles bare and in their 3 x 3 blocks, each drawn from its GDS
picture: venv
	$(MAKE) layout VARIANT=$(SIZED) GDS=build/picture/rows FLOORPLAN=rows BODIES= STACKED= DENSE_CASES= BLOCK_SIZING= BINARY=
	$(MAKE) layout VARIANT=$(SIZED) GDS=build/picture/dense FLOORPLAN=dense BODIES= STACKED= DENSE_CASES= BLOCK_SIZING= BINARY=
	$(PYTHON) layout/picture.py --out doc/dense_cell.png \
		build/picture/rows/trit_cell.gds "trit_cell of sizing/$(SIZED).toml on the row floorplan" \
		build/picture/dense/trit_cell.gds "the same sizing on the dense cell"
	$(PYTHON) layout/dense_layout.py sizing/$(SIZED).toml --out build/picture/tiles --floorplan dense --tile
	$(PYTHON) layout/binary_layout.py $(BINARY) --out build/picture/tiles --tile
	$(PYTHON) layout/dense_layout.py sizing/$(SIZED).toml --out build/picture/blocks --floorplan dense --blocks
	$(PYTHON) layout/binary_layout.py $(BINARY) --out build/picture/blocks
	$(PYTHON) layout/picture.py --out doc/tiles.png \
		build/picture/tiles/trit_tile.gds "trit_tile of sizing/$(SIZED).toml, bare" \
		build/picture/dense/trit_cell.gds "trit_cell, the tile with its tap strip" \
		build/picture/tiles/binary_tile.gds "binary_tile of $(BINARY), bare"
	$(PYTHON) layout/picture.py --out doc/blocks.png \
		build/picture/blocks/trit_tile_block.gds "trit_tile_block, 3 x 3 tiles in every flip" \
		build/picture/blocks/binary_tile_block.gds "binary_tile_block, 3 x 3 6T tiles"
	$(PYTHON) layout/periphery_layout.py --out build/picture/array
	$(PYTHON) layout/picture.py --out doc/periphery.png \
		build/picture/array/trit_decoder.gds "trit_decoder of sizing/blocks, with its two literal rows" \
		build/picture/array/select_driver.gds "select_driver of sizing/blocks"

# the area model of a sizing, beside its drawn size when make layout has drawn it
area: venv
	$(PYTHON) -m llatrit area $(SIZING)

# Our own LU.b and wide-line spacing measurements on every GDS that make layout drew, each GDS's worst figures
# printed and written as JSON for the datasheet. Both run before either fails the target.
rules: venv
	mkdir -p build/$(VARIANT)/rules
	status=0; \
	for rule in latchup wide_metal; do \
		$(PYTHON) layout/rules/$$rule.py $(GDS)/*.gds --json build/$(VARIANT)/rules/$$rule.json || status=1; \
	done; exit $$status

# LEF abstracts of trit_buffer, trit_cell and the bare tile, sized to its pitch, from the variant's GDS; make lef
# LEF=lef/VARIANT rewrites the committed ones, which signoff holds to these
lef: venv
	mkdir -p $(LEF)
	$(foreach cell,trit_buffer trit_cell,$(PYTHON) layout/lef.py $(GDS)/$(cell).gds build/$(VARIANT)/cells/$(cell).spice \
		--out $(LEF)/$(cell).lef &&) true
	$(PYTHON) layout/lef.py $(TILE)/trit_tile.gds $(LAYOUT_ONLY)/trit_tile.spice --pitch $(BLOCK_SIZING) \
		--out $(LEF)/trit_tile.lef

# xschem/trit_cell.sch from the sized sizing, under the symbols of xschem/, and xschem's netlist of it in
# build/xschem, held to the jinja2 netlists of the same sizing
symbol: venv
	$(PYTHON) -m llatrit netlist sizing/$(SIZED).toml --out build/xschem/cells
	$(PYTHON) layout/xschem_views.py sizing/$(SIZED).toml --views xschem --out build/xschem --cells build/xschem/cells

# xschem/trit_literals.sch, decoder_row.sch, select_driver.sch and trit_decoder.sch from the block sizings,
# xschem's netlists of them in build/xschem/periphery held to the jinja2 netlists of the same sizings, and their
# pictures doc/periphery_NAME.svg
periphery-views: venv
	$(PYTHON) -m llatrit blocks --netlists build/xschem/periphery/cells
	$(PYTHON) layout/xschem_periphery.py --views xschem --out build/xschem/periphery \
		--cells build/xschem/periphery/cells --pictures doc

# the behavioural model through its testbench, and beside the write and read benches at tt
verilog: venv
	$(VENV_PATH) $(PYTHON) -m pytest -q tests/test_verilog.py

# doc/datasheet.md and its plots, from the sized variant's last signoff run, make rules and
# doc/montecarlo_sized.csv
datasheet: venv
	$(MAKE) rules VARIANT=$(SIZED)
	$(VENV_PATH) $(PYTHON) -m llatrit datasheet --variant $(SIZED) --cores $(JOBS)

# device tables, one ngspice run a process corner
tables: kit build/tables/tables.txt

build/tables/tables.txt: llatrit/tables.py .venv/.installed
	$(PYTHON) -m llatrit tables --cores $(JOBS)

# the equations' trip points against ngspice over tests/cases/predict_cases.toml
predict: tables
	$(PYTHON) -m llatrit predict --cores $(JOBS) --plot build/predict.png

# predicted hold margin, restoring current, hold current and read margin beside signoff sim, over the same cases
# and the drawn ones of tests/cases/beside_cases.toml
beside: tables
	$(VENV_PATH) $(PYTHON) -m llatrit beside --cores $(JOBS) --plot build/beside.png

# The main job: the search on the equations, the proof in ngspice and the record, then the netlists and layout
# of the sizing found, and last its summary.
size: tables
	$(VENV_PATH) $(PYTHON) -m llatrit size --out sizing/$(SIZED).toml --cores $(JOBS)
	$(MAKE) cells rebuild layout VARIANT=$(SIZED)
	$(PYTHON) -m llatrit summary sizing/$(SIZED).toml

# The sizer beside optuna on ngspice alone, over the seeds of sizing/search.toml, then the table and plot of
# doc/search.md. It takes about an hour on six cores, so CI does not run it.
study: tables
	$(VENV_PATH) $(PYTHON) -m llatrit study --cores $(JOBS)
	$(VENV_PATH) $(PYTHON) -m llatrit study --summary

# time of one candidate's evaluation at every corner point
bench: tables
	$(PYTHON) -m llatrit bench

signoff: tables
	for variant in $(VARIANTS); do \
		$(MAKE) rebuild layout lef VARIANT=$$variant || exit 1; \
		$(VENV_PATH) signoff run signoff/trit_cell.toml -D variant=$$variant -j $(JOBS) || exit 1; \
	done

# 500 mismatch samples of the hold, read and write rows, on the extracted layout
mc: rebuild layout
	$(VENV_PATH) signoff sim signoff/trit_cell.toml hold read write -D variant=$(VARIANT) --samples 500 -j $(JOBS) \
		--out build/mc/$(VARIANT)
	$(if $(filter $(SIZED),$(VARIANT)),$(PYTHON) -m llatrit datasheet --summarise build/mc/$(VARIANT) \
		--montecarlo doc/montecarlo_$(VARIANT).csv)

# Each test file runs whole on one worker, so that its module fixtures are made once. LAYOUTS= skips the
# rebuild where the variants' netlists and layouts are fresh, as in CI. TESTS=cell or TESTS=array runs the
# cell's tests or the array's alone, as CI's two parts do; by default all of them run.
LAYOUTS ?= $(VARIANTS)
ARRAY_TESTS := tests/test_rows.py tests/test_loads.py tests/test_periphery_measure.py tests/test_periphery_second.py \
	tests/test_broken_periphery.py tests/test_periphery.py tests/test_decoder_dc.py tests/test_xschem_periphery.py \
	tests/test_periphery_report.py
TESTS ?=
test: kit tables
	for variant in $(LAYOUTS); do $(MAKE) rebuild layout VARIANT=$$variant || exit 1; done
	$(VENV_PATH) $(PYTHON) -m pytest -q --durations=20 -n $(JOBS) --dist loadfile \
		$(if $(filter cell,$(TESTS)),$(addprefix --ignore=,$(ARRAY_TESTS))) \
		$(if $(filter array,$(TESTS)),$(ARRAY_TESTS))

# The array's periphery. make loads reads the select lines' resistance and capacitance from the RC-extracted
# 9 x 9 tiling of the sized cell into benches/array_loads.spice; make periphery sizes the blocks on ngspice into
# sizing/blocks; make blocks writes their netlists into cells/array (committed) and build/array/cells, the
# benches' decks, and their layouts into build/array/gds.
ARRAY_GDS ?= build/array/gds
loads: venv
	$(VENV_PATH) signoff extract signoff/trit_cell.toml trit_tiling -D variant=$(SIZED)
	$(PYTHON) -m llatrit loads

periphery: tables
	$(VENV_PATH) $(PYTHON) -m llatrit periphery --cores $(JOBS)

blocks: kit
	$(PYTHON) -m llatrit blocks --netlists cells/array --benches benches
	$(PYTHON) -m llatrit blocks --netlists build/array/cells
	$(PYTHON) layout/periphery_layout.py --out $(ARRAY_GDS)

# The row periphery's studies outside CI, on the extracted blocks: 40 mismatch samples of the decoder and select
# benches at tt, and both benches and the literals at the two 3.0 V crossings (doc/periphery.md).
periphery-studies: blocks
	$(VENV_PATH) signoff sim signoff/trit_array.toml decoder select --corner tt --samples 40 -j $(JOBS) \
		--out build/studies/montecarlo
	$(VENV_PATH) signoff sim signoff/trit_array.toml literals decoder select --corner ss --at temp=-40 --at vdd=3.0 \
		--samples 0 -j $(JOBS) --out build/studies/crossing_ss
	$(VENV_PATH) signoff sim signoff/trit_array.toml literals decoder select --corner ff --at temp=125 --at vdd=3.0 \
		--samples 0 -j $(JOBS) --out build/studies/crossing_ff

clean:
	rm -rf build spec
