export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export FLOW_HOME ?= /opt/orfs/flow

CONFIG := signoff/atinc.toml
BLOCKS := bias ccii nic switch buffer
NETLISTS := $(BLOCKS:%=build/xschem/%.spice)
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

# xschem exits 1 with no netlist where HOME has no .xschem folder, and
# several starting together can cut a netlist short without an undo in memory.
XSCHEM := mkdir -p $(HOME)/.xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	--tcl "set undo_type memory; set XSCHEM_LIBRARY_PATH $(CURDIR)/xschem:\$$XSCHEM_LIBRARY_PATH"

.PHONY: all netlists rtl flow gds test meas typ corners window layout pex model noise datasheet long clean
.DELETE_ON_ERROR:

all: netlists rtl gds

include rtl/Makefile.inc

# NETLISTS
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem
	$(XSCHEM) -o $(CURDIR)/build/xschem -N $*.spice $<
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "netlist of $* has no top subcircuit"; exit 1; }

build/xschem/nic.spice: xschem/ccii.sch xschem/ccii.sym

rtl: build/rtl/th_seq.vvp

# Stock ORFS run of th_seq, then its slack and violations
flow:
	SIGNOFF_DIR=$(CURDIR)/build/flow bash flow/run.sh

# TESTS
meas:
	tclsh tests/all.tcl

test: all meas
	@mkdir -p build/signoff
	commit=$$(git describe --always --dirty) && \
	printf 'date %s\ncommit %s\n' "$$(date -u '+%Y-%m-%d %H:%M:%S UTC')" "$$commit" > build/signoff/run.txt
	signoff run $(CONFIG)
	signoff run signoff/nic.toml

# RUNS
typ: all
	signoff sim $(CONFIG) channel --corner tt

corners: all
	signoff run $(CONFIG) --only spec

# MODEL
# Fits and checks the model at every corner, one run each, and writes doc/model.md
MODEL_CORNERS := tt ss_hot ss_cold ff_cold

model: all
	rm -rf build/model
	mkdir -p build/model
	git describe --always --dirty > build/model/commit.txt
	for corner in $(MODEL_CORNERS); do \
	  signoff sim $(CONFIG) model --corner $$corner --out build/model/$$corner > build/model/$$corner.txt 2>&1 & \
	done; wait
	tclsh model/table.tcl build/model $(MODEL_CORNERS) > build/model/model.md
	mv build/model/model.md doc/model.md
	cat doc/model.md

# Noise estimate at tt from .noise, for the datasheet
noise: all
	signoff sim $(CONFIG) noise --corner tt --out build/noise

# DATASHEET
# Reads the last sign-off run and runs nothing. The stamp defaults to
# run.txt beside the run folder.
RUN ?= build/signoff/atinc
STAMP ?=
LONG ?= doc/long.csv
NOISE ?= build/noise/spec/noise/tt/post.log

datasheet:
	tclsh doc/datasheet.tcl -config $(CONFIG) -run $(RUN) -long $(LONG) -noise $(NOISE) $(if $(STAMP),-stamp $(STAMP))

# LAYOUT
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

gds: build/layout/nic.gds

build/layout/nic.gds: layout/nic.tcl
	@mkdir -p build/layout
	rm -f $@
	$(MAGIC) layout/nic.tcl
	@test -s $@ || { echo "magic wrote no $@"; exit 1; }

layout: netlists gds
	$(PYTHON_EXE) layout/rules.py build/layout/nic.gds nic
	signoff run signoff/nic.toml --only drc,lvs

# Re-simulates the extracted core at every corner
pex: layout
	signoff run signoff/nic.toml --only pex,spec

# Model sweeps at every corner with the line check on transistors, then the
# corner crossings, once outside CI; writes doc/long.md, doc/long.csv and
# doc/crossings.md
long: model
	rm -rf build/long
	mkdir -p build/long
	for corner in $(MODEL_CORNERS); do \
	  tclsh long/sweeps.tcl -corner $$corner > build/long/$$corner.txt 2>&1 & \
	done; wait
	tclsh long/sweeps.tcl -report $(MODEL_CORNERS)
	tclsh long/crossings.tcl

clean:
	rm -rf build

# DC window of nic and buffer at the corners that bound it
window: all
	for corner in ss_cold tt ff_cold; do signoff sim $(CONFIG) window --corner $$corner || exit 1; done
