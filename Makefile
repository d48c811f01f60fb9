# Velsel build
export PDK_ROOT ?= /opt/pdk
export FLOW_HOME ?= /opt/orfs/flow
export PDK := ihp-sg13g2
PYTHON ?= python3
JOBS ?= $(shell nproc)
CORNER ?= tt
# Give SIM_FLAGS=--schematic to run the records' benches on the array's schematic
SIM_FLAGS ?=
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(addprefix build/,$(addsuffix .spice,$(CELLS)))
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
GDS := build/gds/velsel_array.gds
BANDS := velsel_delays velsel_decoder velsel_shifters

.PHONY: all netlists gds lef extract layout-png setup demo test pending signoff crossings thd-long flow gap-temp curves model-run model-records rtl-params hold-record caps xtalk16d velsel16d-skew velsel16d-powerup velsel16d-gap-mismatch check clean

all: netlists gds lef

netlists: $(NETLISTS)

# Netlist a leaf cell headless; xschem needs its folder in HOME
build/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build --netlist_filename $*.spice $<
	@test -s $@

# Draw the switch array and report each channel's metal resistance, then the bands and the macro around it
gds:
	@mkdir -p build/gds
	$(KLAYOUT) -r layout/velsel_array.py -rd output=$(GDS)
	@test -s $(GDS)
	$(PYTHON) layout/resistance.py $(GDS) $(GDS:.gds=.paths.json)
	@for band in $(BANDS); do $(KLAYOUT) -r layout/$$band.py -rd output=build/gds/$$band.gds && test -s build/gds/$$band.gds || exit 1; done
	$(KLAYOUT) -r layout/velsel_macro.py -rd output=build/gds/velsel.gds
	@test -s build/gds/velsel.gds

# Write the macro's LEF abstract with Magic, keeping Magic's own output in a log
lef: gds
	@mkdir -p build/lef && rm -f build/lef/velsel.lef
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/velsel_lef.tcl build/gds/velsel.gds build/lef/velsel.lef </dev/null >build/lef/velsel_lef.log 2>&1 \
		|| { tail -n 20 build/lef/velsel_lef.log; exit 1; }
	@grep -a '^velsel_lef.tcl:' build/lef/velsel_lef.log
	@test -s build/lef/velsel.lef

# Extract the drawn macro with its wiring capacitance into build/extracted/velsel.spice
extract: netlists gds
	signoff extract signoff/velsel_macro.toml velsel

# Pictures of the drawn array and the macro for the docs
layout-png: gds
	$(KLAYOUT) -r tools/plot_layout.py -rd gds=$(GDS) -rd png=doc/velsel_array.png
	$(KLAYOUT) -r tools/plot_layout.py -rd gds=build/gds/velsel.gds -rd png=doc/velsel.png

setup:
	DEBIAN_FRONTEND=noninteractive apt-get update -qq
	DEBIAN_FRONTEND=noninteractive apt-get install -y -qq --no-install-recommends make patch >/dev/null
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	@for tool in ngspice xschem klayout magic netgen iverilog vvp yosys openroad signoff; do command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; done

# Step the whole circuit through its addresses at tt and plot the output
demo: setup netlists gds
	signoff sim signoff/velsel.toml mux --corner tt --out build/demo
	$(PYTHON) tools/plot_mux.py build/demo/spec/mux/tt/mux.dat build/demo/mux.png

test: netlists gds lef
	$(PYTHON) -m pytest -q tests

pending:
	@echo "Pending items (signoff/pending):"
	@cat signoff/pending

signoff: netlists gds lef
	@status=0; for config in $(CONFIGS); do signoff run $$config -j $(JOBS) || status=1; done; exit $$status

# Run each block's shortest bench at the crossings that no locked corner reaches (outside CI)
crossings: netlists gds
	$(PYTHON) tools/crossings.py --out build/crossings --record doc/crossings.rst

# Compare the short THD record of CI with the 250 us one (outside CI)
thd-long: netlists gds
	signoff sim signoff/velsel.toml thd thd_long --corner $(CORNER) --out build/thd-long

# Take the decoder through the stock OpenROAD flow and print its violations and slack
flow:
	$(PYTHON) flow/velsel_flow.py build/flow

# Gap from -40 to 125 C at the slow and fast corners, for the datasheet (outside CI)
gap-temp: netlists gds
	$(PYTHON) tools/gap_temperature.py --out build/work/sheet --record doc/gap-temperature.rst --plot doc/gap_temperature.png

# Ron at the locked corners and the settling waveform at tt, for the datasheet (outside CI)
curves: netlists gds
	$(PYTHON) tools/plot_curves.py --out build/work/sheet --record doc/curves.rst --ron-plot doc/ron_corners.png --settle-plot doc/settle_tt.png

# Run the model bench and the charge sweep once at CORNER and keep their folders for the model records (outside CI)
model-run: netlists gds
	rm -rf build/model-$(CORNER)
	signoff sim signoff/velsel.toml model charge_sweep --corner $(CORNER) $(SIM_FLAGS) --out build/model-$(CORNER)

# THD against amplitude and frequency, Ron against voltage and temperature, and the opening charge, from those runs
model-records: model-run
	$(PYTHON) tools/model_records.py build/model-$(CORNER)/spec/model/$(CORNER) --sweep build/model-$(CORNER)/spec/charge_sweep/$(CORNER) --doc doc --command "make model-records CORNER=$(CORNER)$(if $(SIM_FLAGS), SIM_FLAGS=$(SIM_FLAGS))"

# Fit the switch at tt and write the SystemVerilog model's parameters with its Ron table from that fit (outside CI)
rtl-params: netlists gds
	rm -rf build/rtl-params
	signoff sim signoff/velsel.toml model --corner tt $(SIM_FLAGS) --out build/rtl-params
	$(PYTHON) model/velsel_model_params.py build/rtl-params/spec/model/tt/model_parameters.json rtl/velsel_model_params.svh --run "signoff sim signoff/velsel.toml model --corner tt$(if $(SIM_FLAGS), $(SIM_FLAGS)) on commit $$(git rev-parse --short HEAD), $$(date -u '+%Y-%m-%d %H:%M') UTC"

# Well's held level and opening charge after 1 us and 100 us holds at 0.2 V and 125 C (outside CI)
hold-record: netlists gds
	rm -rf build/hold
	signoff sim signoff/velsel.toml hold --corner ss_hot,ff_hot $(SIM_FLAGS) --out build/hold
	$(PYTHON) tools/hold_record.py build/hold/spec/hold --record doc/hold-record.rst --command "make hold-record$(if $(SIM_FLAGS), SIM_FLAGS=$(SIM_FLAGS))"

# Pin capacitances of the extracted macro at every corner, for the datasheet (outside CI)
caps: netlists gds
	signoff sim signoff/velsel.toml caps --corner tt,ss_hot,ss_cold,ff_cold,ff_hot --out build/caps

# Differential crosstalk of velsel16d at the five corners, every pair against every other (outside CI)
xtalk16d: netlists gds
	$(PYTHON) tools/xtalk16d_record.py --out build/xtalk16d --record doc/velsel16d-xtalk.rst --command "make xtalk16d"

# velsel16d's skew and power-up at CORNERS16, and its gap with 20 mismatch samples at tt, for its timing records (outside CI)
CORNERS16 ?= tt,ss_hot,ss_cold,ff_cold,ff_hot

velsel16d-skew: netlists gds
	signoff sim signoff/velsel16d.toml skew --corner $(CORNERS16) -j 2 --out build/velsel16d-skew

velsel16d-powerup: netlists gds
	signoff sim signoff/velsel16d.toml powerup --corner $(CORNERS16) -j 2 --out build/velsel16d-powerup

velsel16d-gap-mismatch: netlists gds
	signoff sim signoff/velsel16d.toml bbm --corner tt --samples 20 -j 2 --out build/velsel16d-gap-mismatch

# Everything that CI runs, in this order
check: setup test pending signoff

clean:
	rm -rf build
