VENV = build/venv
VENV_STAMP = $(VENV)/installed
SYSTEM_PYTHON ?= python3
PYTHON = $(VENV)/bin/python
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
KIT_KLAYOUT = $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
# Each layout gets its own temporary folder: the kit's PCell library writes NAME_pre.py there and deletes it, and
# two runs that share one folder delete each other's file (lodestep.kit.Kit.klayout_environment)
KLAYOUT = mkdir -p build/tmp/$(@F) && TMPDIR=$(CURDIR)/build/tmp/$(@F) KLAYOUT_PATH=$(KIT_KLAYOUT) \
	KLAYOUT_PYTHONPATH=$(CURDIR) PDK_ROOT=$(PDK_ROOT) klayout -zz

CELLS = rf_switch segmented_resistor ls_trace gsg_stub guard_ring route_pair route_turns via_stack mim mos
ROUTED = route_pair route_turns via_stack
# The design point's instances that a primitive's PARAMS is not (lodestep.variants)
VARIANTS = rf_switch_shunt rf_switch_trim rf_switch_replica segmented_resistor_rp mos_pair mos_ratio
VARIANT_NETLISTS = $(VARIANTS:%=cells/%.spice) cells/rf_switch_shunt_lvs.spice cells/rf_switch_trim_lvs.spice \
	cells/rf_switch_replica_lvs.spice
LOOP_NETLISTS = cells/att4db_loop.spice cells/att4db_loop_lvs.spice
NETLISTS = $(CELLS:%=cells/%.spice) cells/rf_switch_lvs.spice cells/ls_trace_model.spice cells/att4db_bit.spice \
	cells/att4db_bit_drawn.spice \
	$(VARIANT_NETLISTS) $(LOOP_NETLISTS)
LAYOUTS = $(CELLS:%=build/gds/%.gds) $(VARIANTS:%=build/gds/%.gds) build/gds/att4db_loop.gds build/gds/att4db_bit.gds \
	build/gds/att4db_bit_gsg.gds build/gds/att4db_bit_drawn.gds

.PHONY: all netlists layouts test signoff clean review-cases kit-lvs ind-xor ring-check floorplan study calibrate mc mismatch loop-pex \
	extract extract-check

all: netlists layouts

netlists: $(NETLISTS)

layouts: $(LAYOUTS)

# PYTHON ENVIRONMENT
$(VENV_STAMP): pyproject.toml
	$(SYSTEM_PYTHON) -m venv --clear $(VENV)
	PIP_DISABLE_PIP_VERSION_CHECK=1 $(VENV)/bin/python -m pip install --quiet -e .
	touch $@

# The isolbox line is left out of what signoff compares (its LVS refuses it); the kit deck checks the rest.
cells/rf_switch_lvs.spice: templates/rf_switch.spice.j2 lodestep/primitives/rf_switch.py lodestep/netlist.py | $(VENV_STAMP)
	$(PYTHON) -m lodestep.primitives.rf_switch

cells/ls_trace_model.spice: templates/ls_trace_model.spice.j2 lodestep/inductance.py lodestep/primitives/ls_trace.py lodestep/netlist.py | $(VENV_STAMP)
	$(PYTHON) -m lodestep.inductance

LOOP_SOURCES = lodestep/design_point.toml templates/att4db_loop.spice.j2 templates/devices.j2 templates/rf_switch.spice.j2 \
	lodestep/primitives/att4db_loop.py lodestep/primitives/mos.py lodestep/primitives/rf_switch.py lodestep/centroid.py \
	lodestep/variants.py lodestep/netlist.py

cells/att4db_bit.spice: templates/att4db_bit.spice.j2 lodestep/bit.py $(LOOP_SOURCES) | $(VENV_STAMP)
	$(PYTHON) -m lodestep.bit $@

# The drawn bit under a name of its own for signoff's drc (signoff/pending, att4db_bit:spec:core_width)
cells/att4db_bit_drawn.spice: templates/att4db_bit.spice.j2 lodestep/bit.py $(LOOP_SOURCES) | $(VENV_STAMP)
	$(PYTHON) -m lodestep.bit $@ att4db_bit_drawn

# The loop with its replica, and without the isolbox line for signoff's LVS
$(LOOP_NETLISTS) &: $(LOOP_SOURCES) | $(VENV_STAMP)
	$(PYTHON) -m lodestep.primitives.att4db_loop

VARIANT_SOURCES = lodestep/design_point.toml lodestep/variants.py lodestep/primitives/rf_switch.py \
	lodestep/primitives/segmented_resistor.py lodestep/primitives/mos.py lodestep/primitives/att4db_loop.py \
	lodestep/centroid.py

$(VARIANT_NETLISTS) &: $(VARIANT_SOURCES) templates/rf_switch.spice.j2 templates/segmented_resistor.spice.j2 \
		templates/mos.spice.j2 templates/devices.j2 lodestep/netlist.py | $(VENV_STAMP)
	$(PYTHON) -m lodestep.variants netlists

cells/mos.spice: templates/devices.j2 lodestep/centroid.py

cells/%.spice: templates/%.spice.j2 lodestep/primitives/%.py lodestep/netlist.py | $(VENV_STAMP)
	$(PYTHON) -m lodestep.netlist $*

$(VARIANTS:%=build/gds/%.gds): build/gds/%.gds: $(VARIANT_SOURCES) lodestep/layout/canvas.py lodestep/layout/build.py lodestep/kit.py
	@mkdir -p $(@D)
	$(KLAYOUT) -r lodestep/layout/build.py -rd cell=$* -rd out=$@

# The loop places the primitives at the design point's sizes and routes them
build/gds/att4db_loop.gds: $(LOOP_SOURCES) lodestep/route.py lodestep/layout/place.py lodestep/primitives/segmented_resistor.py \
	lodestep/primitives/guard_ring.py lodestep/primitives/mim.py lodestep/variants.py

# The bit places the loop and the primitives at the design point's sizes, and routes them
BIT_SOURCES = $(LOOP_SOURCES) lodestep/route.py lodestep/layout/place.py lodestep/primitives/segmented_resistor.py \
	lodestep/primitives/guard_ring.py lodestep/primitives/mim.py lodestep/primitives/ls_trace.py
build/gds/att4db_bit.gds: $(BIT_SOURCES)

# The test view places the bit and a probe stub at each of its RF ports
build/gds/att4db_bit_gsg.gds: $(BIT_SOURCES) lodestep/primitives/att4db_bit.py lodestep/primitives/gsg_stub.py

build/gds/att4db_bit_drawn.gds: build/gds/att4db_bit.gds
	$(KLAYOUT) -r lodestep/layout/build.py -rd cell=att4db_bit -rd top=att4db_bit_drawn -rd out=$@

build/gds/mos.gds: lodestep/centroid.py

# The routed test cells place segmented_resistor and draw with the router
$(ROUTED:%=build/gds/%.gds): lodestep/route.py lodestep/layout/place.py lodestep/primitives/segmented_resistor.py

build/gds/%.gds: lodestep/primitives/%.py lodestep/layout/canvas.py lodestep/layout/build.py lodestep/kit.py
	@mkdir -p $(@D)
	$(KLAYOUT) -r lodestep/layout/build.py -rd cell=$* -rd out=$@

# Floorplan of the drawn bit, its blocks, Ls keep-outs and ports against the core: doc/floorplan.png
floorplan: build/gds/att4db_bit.gds | $(VENV_STAMP)
	$(PYTHON) -m lodestep.floorplan build/gds/att4db_bit.gds doc/floorplan.png

test: all | $(VENV_STAMP)
	$(PYTHON) -m pytest -q tests
	$(MAKE) signoff

signoff:
	signoff run signoff/att4db_bit.toml
	@echo "signoff/pending:"
	@cat signoff/pending

# The kit's LVS deck on the cells that hold an isolbox, against their full netlists; KIT_LVS names some of them
KIT_LVS ?= rf_switch rf_switch_replica att4db_loop att4db_bit
kit-lvs: $(KIT_LVS:%=build/gds/%.gds) | $(VENV_STAMP)
	for cell in $(KIT_LVS); do $(PYTHON) -m lodestep.kit_lvs $$cell || exit 1; done

ind-xor: build/gds/ls_trace.gds build/gds/att4db_bit.gds | $(VENV_STAMP)
	$(PYTHON) -m lodestep.ind_xor build/gds/ls_trace.gds
	$(PYTHON) -m lodestep.ind_xor build/gds/att4db_bit.gds

ring-check: build/gds/att4db_bit.gds build/gds/att4db_loop.gds | $(VENV_STAMP)
	$(PYTHON) -m lodestep.ring_check build/gds/att4db_bit.gds
	$(PYTHON) -m lodestep.ring_check build/gds/att4db_loop.gds

clean:
	rm -rf build

# Sizing study in stages, each writing its own part of doc/sizing.md: study-candidates sizes both RF levels and the
# levers and writes the design point and cells/att4db_bit.spice; the later stages run the committed design point.
STUDY_STAGES = eq1 candidates corners drift loop compression area
.PHONY: $(STUDY_STAGES:%=study-%)
study: cells/rf_switch.spice cells/ls_trace_model.spice cells/att4db_bit.spice calibration/trim_codes.csv | $(VENV_STAMP)
	$(PYTHON) -m lodestep.study all build/study

$(STUDY_STAGES:%=study-%): study-%: cells/rf_switch.spice cells/ls_trace_model.spice cells/att4db_bit.spice \
		calibration/trim_codes.csv | $(VENV_STAMP)
	$(PYTHON) -m lodestep.study $* build/study

# Trim codes of every corner and process from the sp bench: calibration/trim_codes.csv
calibrate: cells/att4db_bit.spice cells/ls_trace_model.spice | $(VENV_STAMP)
	$(PYTHON) -m lodestep.calibrate build/calibrate

# Monte Carlo of the sp bench through signoff sim at tt: doc/mc.md and its histogram
SAMPLES ?= 300
mc: cells/att4db_bit.spice cells/ls_trace_model.spice | $(VENV_STAMP)
	$(PYTHON) -m lodestep.mc $(SAMPLES)

# Mismatch of the step by device group at tt (120 seeds) and ss_cold (60 seeds): doc/mismatch.md
mismatch: cells/att4db_bit.spice cells/ls_trace_model.spice | $(VENV_STAMP)
	$(PYTHON) -m lodestep.mismatch build/mismatch $(or $(JOBS),4)

# Replica loop on a netlist of its own inside the bit, beside the schematic's loop: doc/loop_pex.md.
# NETLIST=build/loop_pex/att4db_loop_stand_in.spice runs the schematic's loop flattened in its place.
NETLIST ?= build/extracted/att4db_loop.spice
loop-pex: $(NETLIST) cells/att4db_bit.spice cells/ls_trace_model.spice calibration/trim_codes.csv | $(VENV_STAMP)
	$(PYTHON) -m lodestep.loop_pex $(NETLIST) build/loop_pex $(or $(JOBS),4)

# The bit's devices and nets from the kit's LVS deck, in the schematic's instance forms, without wiring
extract: build/extracted/att4db_bit.spice

build/extracted/att4db_bit.spice: build/gds/att4db_bit.gds lodestep/extract.py lodestep/layout/pcells.py \
		lodestep/kit_lvs.py cells/att4db_bit.spice | $(VENV_STAMP)
	$(PYTHON) -m lodestep.extract $< $@ --folder build/extract

# The extraction against the schematic at tt, sp and p1db benches: doc/extraction.md. BENCHES=sp REPORT= runs the
# sp bench alone and writes no report.
BENCHES ?= sp,p1db
REPORT ?= doc/extraction.md
extract-check: build/extracted/att4db_bit.spice calibration/trim_codes.csv | $(VENV_STAMP)
	$(PYTHON) -m lodestep.extract_check $< --benches $(BENCHES) $(if $(REPORT),--report $(REPORT))

build/extracted/att4db_loop.spice: build/gds/att4db_loop.gds
	signoff extract signoff/att4db_bit.toml att4db_loop

build/loop_pex/att4db_loop_stand_in.spice: cells/att4db_bit.spice lodestep/loop_pex.py lodestep/flat.py | $(VENV_STAMP)
	$(PYTHON) -m lodestep.loop_pex stand-in $@

review-cases: | $(VENV_STAMP)
	$(PYTHON) -m lodestep.review build/review
