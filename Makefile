SHELL := bash
PYTHON ?= python3
DESIGN ?= designs/cascode_quad.toml
DESIGN_PMOS ?= designs/cascode_quad_pmos.toml
READ ?= designs/otp_read.toml
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CELLS = cascode_quad cascode_plain
PMOS_CELLS = cascode_quad_pmos cascode_plain_pmos
CONFIGS ?= nisot nisot_pmos
JOBS ?= 2

build/views/layout/%.tcl: views ;

.PHONY: all views refresh layout tables size proof study ringcheck wellcheck twotemp benches summary figures datasheet test pytest signoff readcheck clean

all: views layout tables benches summary

# VIEWS
# CI builds every view into build/views, and sign-off holds the committed copies equal to it.
views:
	$(PYTHON) -m nisot views $(DESIGN) $(DESIGN_PMOS) --read $(READ) --root build/views

refresh:
	$(PYTHON) -m nisot views $(DESIGN) $(DESIGN_PMOS) --read $(READ) --root .

# LAYOUT
layout: $(CELLS:%=build/layout/%.gds) $(PMOS_CELLS:%=build/layout/%.gds)

build/layout/%.gds: build/views/layout/%.tcl
	@mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../$< < /dev/null > $*.magic.log 2>&1 || (tail -20 $*.magic.log; exit 1)
	@test -s $@ || (echo "magic wrote no $@"; exit 1)

# The pmos cells are named here whether or not the layout target draws them, so a pmos GDS
# that is missing fails both checks instead of being left out.
CHECKED_CELLS = $(CELLS) $(PMOS_CELLS)

# The kit's DRC and LVS do not see a guard ring that is open on one side, nor a missing
# ring around the pmos cells, whose pfet bodies are all in n-wells.
ringcheck:
	$(PYTHON) -m nisot ringcheck $(CHECKED_CELLS:%=build/layout/%.gds)

# The kit's DRC and LVS still pass with the deep n-well floating off the vdd pin.
wellcheck:
	$(PYTHON) -m nisot wellcheck $(CHECKED_CELLS:%=build/layout/%.gds)

# DEVICE TABLES
# One ngspice process for each device and corner, JOBS at a time.
TABLES = $(foreach device,nfet_g5v0d10v5 pfet_g5v0d10v5 res_high_po,$(foreach corner,tt ff ss sf fs,build/tables/$(device)_$(corner).npz))

tables: $(TABLES)

$(TABLES) &: nisot/characterise.py nisot/resistor.py nisot/spice.py
	@start=$$SECONDS; $(PYTHON) -m nisot characterise --out build/tables -j $(JOBS) && echo "characterise took $$((SECONDS - start)) s"

# SIZING
# Writes the committed design files and their reports; run make refresh after it.
PMOS_NETLIST ?= build/views/netlist/cascode_quad_pmos.spice

size: tables
	$(PYTHON) -m nisot size
	$(PYTHON) -m nisot size --limits signoff/nisot_pmos.limits.toml --out $(DESIGN_PMOS) --report doc/sizing_pmos.md

proof: tables
	$(PYTHON) -m nisot proof
	$(PYTHON) -m nisot proof --design $(DESIGN_PMOS) --netlist $(PMOS_NETLIST) --work build/proof_pmos

# GRADIENT STUDY
# Tables I and II of the paper on both extracted layouts; writes doc/gradient_study.md.
study: views layout tables
	signoff extract signoff/nisot.toml cascode_quad cascode_plain
	$(PYTHON) -m nisot gradient

# The gate offset that stands for a device's own temperature, held against ngspice at two temperatures.
twotemp: tables
	$(PYTHON) -m nisot twotemp

# SHORT BENCHES AT TT
benches:
	signoff sim signoff/nisot.toml dc --corner tt
	signoff sim signoff/nisot.toml mc --corner tt --samples 40
	signoff sim signoff/nisot_pmos.toml dc --corner tt
	signoff sim signoff/nisot_pmos.toml mc --corner tt --samples 40

summary:
	$(PYTHON) -m nisot summary $(foreach config,$(CONFIGS),build/signoff/$(config).sim.dc/spec build/signoff/$(config).sim.mc/spec)

# DATASHEET
# The datasheet and its figures are made from the last full signoff run of each configuration,
# then committed. The runs' reports name no commit, so each is given:
# make figures datasheet RUN_COMMIT=abc1234 RUN_COMMIT_PMOS=abc1234
# RUN_COMMIT_PMOS defaults to RUN_COMMIT, as after make test, and each is held to its own run.
RUN_COMMIT_PMOS ?= $(RUN_COMMIT)

figures:
	@test -n "$(RUN_COMMIT)" || (echo "set RUN_COMMIT to the commit that the last signoff run was made on"; exit 1)
	@start=$$SECONDS; $(PYTHON) doc/datasheet_plots.py --commit $(RUN_COMMIT) --commit-pmos $(RUN_COMMIT_PMOS) && echo "figures took $$((SECONDS - start)) s"

datasheet:
	@test -n "$(RUN_COMMIT)" || (echo "set RUN_COMMIT to the commit that the last signoff run was made on"; exit 1)
	$(PYTHON) -m nisot datasheet --commit $(RUN_COMMIT) --commit-pmos $(RUN_COMMIT_PMOS)

# TESTS AND SIGN-OFF
test: views layout tables pytest ringcheck wellcheck signoff readcheck

# Each recipe prints its own wall time for the CI log.
pytest:
	@start=$$SECONDS; $(PYTHON) -m pytest -q -p no:cacheprovider && echo "pytest took $$((SECONDS - start)) s"

# Both configurations run whole, the second even when the first fails, and the target
# fails when either does.
signoff:
	@status=0; \
	for config in $(CONFIGS); do \
		start=$$SECONDS; \
		signoff run signoff/$$config.toml || status=1; \
		echo "signoff $$config took $$((SECONDS - start)) s"; \
	done; \
	exit $$status

# Sign-off keeps only the worst trip, so the read decisions of every point are held here,
# from the records that the readpath bench left in the run just made.
readcheck:
	$(PYTHON) -m nisot readcheck --read $(READ)

clean:
	rm -rf build
