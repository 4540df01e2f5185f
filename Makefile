# RegainLift: build, test and the longer runs
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
BENCHES := ac noise offset openloop openloop_noib loop supply headroom prbs overload startup \
  supply_off psrr rxd chain_noise fhp dcloop_loop eye_ambient frame_start frame_end acquire_offset model
CORE_BENCHES := headroom_tia offset_noloop rxd_dark wake sigdet ramp ambient_step startup_ambient

.PHONY: all build model layout layout-png test pytest signoff tt char injector crossings mismatch curves curves-model clean \
  records records-sensitivity records-ambient records-prbs15 records-receiver records-la-reset \
  records-frames

all: build

STIMULI := data wake ramp ambient_step frame frame_end burst
KIT_CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

build: benches/prbs7.inc benches/overload.inc $(STIMULI:%=benches/%.inc) benches/sigdet_ramp.inc benches/frame_end_noise.inc build/kit/sc_hd_buf_1.spice layout model

# the Verilog-A model, compiled by OpenVAF for ngspice
model: build/model/regainlift.osdi

build/model/regainlift.osdi: model/regainlift.va
	@mkdir -p build/model
	openvaf $< -o $@ > build/model/openvaf.log 2>&1 || { cat build/model/openvaf.log >&2; exit 1; }
	@test -s $@ || { echo "model: openvaf wrote no $@" >&2; exit 1; }

# the drawn blocks, each from its own script with the kit's device generators;
# each writes build/layout/CELL.gds and its log beside it
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_CELLS := tia_pair postamp buffer header bias
layout: $(LAYOUT_CELLS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/$*.log 2>&1 \
	  || { cat build/layout/$*.log >&2; exit 1; }
	@test -s $@ || { echo "layout: magic wrote no $@" >&2; exit 1; }

# the layout picture in doc/, drawn by KLayout's viewer
PYTHON_EXE ?= python3
layout-png: layout
	@for cell in $(LAYOUT_CELLS); do \
	  $(PYTHON_EXE) layout/plot.py build/layout/$$cell.gds doc/$${cell}_layout.png || exit 1; \
	done

benches/prbs7.inc: meas/prbs.py
	$(PYTHON) -m meas.prbs $@

benches/overload.inc: meas/prbs.py
	$(PYTHON) -m meas.prbs --overload $@

$(STIMULI:%=benches/%.inc): benches/%.inc: meas/prbs.py
	$(PYTHON) -m meas.prbs --stimulus $* $@

# the signal detector's amplitude ramp, and the noise of the dark and frame_end benches
benches/sigdet_ramp.inc benches/dark_noise.inc benches/frame_end_noise.inc &: meas/rxd_stimulus.py meas/prbs.py
	$(PYTHON) -m meas.rxd_stimulus benches

# rxd's load: the kit's buffer, copied out of the kit at build time
build/kit/sc_hd_buf_1.spice: $(KIT_CELLS)
	@mkdir -p build/kit
	awk '/^\.subckt sky130_fd_sc_hd__buf_1 /,/^\.ends/' $< > $@
	@grep -q '^\.ends' $@ || { echo "kit: no sky130_fd_sc_hd__buf_1 in $<" >&2; rm -f $@; exit 1; }

pytest:
	$(PYTHON) -m pytest -q tests

# the sign-off, whole, on every configuration; regainlift.toml twice, with the
# TIA core extracted and on its schematic. The runs go side by side so
# that the cores stay busy; each one's output is printed whole when all end.
# name:cores:config[@define]. With four cores each, a CI of 2026-12-24
# (commit 24ced5a) took 27.9 min: the extracted run 1649 s, the schematic
# run 1068 s, whose cores then stood idle. The extracted run, which holds
# most of the receiver's rows, takes five cores, the schematic run three,
# and tia_pair's run, under a minute, one more. Each run starts its longest
# records first (the order of its rows), so that neither ends on a lone one.
# With eight simulations each (16 on eight cores) a CI of the same day took
# 36.6 min, with 250 core-minutes of user time against 172 for four each.
# The drawn blocks' own runs (DRC, LVS, extraction and a row each) take a
# core each for under a minute.
RUNS := tia_pair:1:signoff/tia_pair.toml postamp:1:signoff/postamp.toml \
  buffer:1:signoff/buffer.toml header:1:signoff/header.toml bias:1:signoff/bias.toml \
  extracted:5:signoff/regainlift.toml schematic:3:signoff/regainlift.toml@core=schematic

signoff: build
	@mkdir -p build/logs; pids=""; \
	for run in $(RUNS); do \
	  name=$${run%%:*}; rest=$${run#*:}; cores=$${rest%%:*}; rest=$${rest#*:}; \
	  config=$${rest%%@*}; define=""; \
	  case $$rest in *@*) define="-D $${rest#*@}";; esac; \
	  signoff run $$config $$define -j $$cores > build/logs/$$name.log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for run in $(RUNS); do name=$${run%%:*}; echo "== signoff run: $$name"; cat build/logs/$$name.log; done; \
	exit $$status

test: pytest signoff

# every bench once at the typical corner, without mismatch samples: the TIA
# pair extracted, and on its schematic for the benches that probe its devices
# or whose rows that run holds
tt: build
	@for bench in $(BENCHES); do signoff sim signoff/regainlift.toml $$bench --corner tt --samples 0 -j 4 --out build/tt/$$bench; done
	@for bench in $(CORE_BENCHES); do signoff sim signoff/regainlift.toml $$bench --corner tt --samples 0 -D core=schematic --out build/tt/$$bench; done

# device characterisation behind the TIA sizing, at the corners it names
char:
	@mkdir -p build/char
	@for corner in "ss -40 1.62" "ss 85 1.62" "tt 27 1.8" "ff 85 1.98"; do \
	  set -- $$corner; \
	  for deck in nfet_sweep pfet_vth tia_noise; do \
	    sed -e "s#PDK_ROOT#$$PDK_ROOT#" -e "s#ROOT#$(CURDIR)#" -e "s/PROCESS/$$1/" \
	        -e "s/TEMP/$$2/" -e "s/VDD/$$3/" char/$$deck.sp > build/char/$$deck.$$1.$$2.sp; \
	    echo "== $$deck $$1 $$2 C"; \
	    (cd build/char && ngspice -b $$deck.$$1.$$2.sp > $$deck.$$1.$$2.log 2>&1) \
	      || { echo "char: ngspice failed, see build/char/$$deck.$$1.$$2.log" >&2; exit 1; }; \
	    grep -E '^(row|cap)' build/char/$$deck.$$1.$$2.log \
	      || { echo "char: no figures in build/char/$$deck.$$1.$$2.log" >&2; exit 1; }; \
	  done; \
	done

# the injector cell alone on a bench bias at the four corners (benches/injector.sp)
injector:
	@mkdir -p build/injector
	@for corner in "tt nom typical 27 1.8 tt" "ss high high -40 1.62 slow" "ss high high 85 1.62 slow_hot" "ff low low 85 1.98 fast"; do \
	  set -- $$corner; \
	  sed -e "s#PDK_ROOT#$$PDK_ROOT#" -e "s#ROOT#$(CURDIR)#" -e "s/FET/$$1/g" -e "s/RPAR/$$2/g" \
	      -e "s/RCOR/$$3/g" -e "s/TEMP/$$4/" -e "s/VDD/$$5/" benches/injector.sp > build/injector/injector.$$6.sp; \
	  echo "== injector $$6"; \
	  (cd build/injector && ngspice -b injector.$$6.sp > injector.$$6.log 2>&1) \
	    || { echo "injector: ngspice failed, see build/injector/injector.$$6.log" >&2; exit 1; }; \
	  grep -E '^[a-z0-9_]+ = ' build/injector/injector.$$6.log \
	    || { echo "injector: no figures in build/injector/injector.$$6.log" >&2; exit 1; }; \
	done

# crossing runs outside CI, one signoff run a crossing so that each gets its own
# verdict; the table is written even when a run fails or a row is missed.
# The receiver's blocks at the crossings, with the drawn blocks extracted:
# the shortest bench of each, fhp and dcloop_loop for the loop, sigdet and rxd
# at 1 uA for the la, frame_start at 10 uA after the dark, supply_off for the
# header; the six crossings side by side, one core each.
CROSSINGS := ff_lowv ff_lowv_res_high ss_cold_res_low ff_hot_res_high tt_cold tt_hot
CROSSING_BENCHES := ac loop openloop headroom prbs
RECEIVER_CROSSING_BENCHES := fhp dcloop_loop sigdet supply_off

crossings: build
	@rm -rf build/crossings && mkdir -p build/crossings/core build/crossings/logs
	@status=0; for corner in $(CROSSINGS); do \
	  signoff sim crossings/regainlift.toml $(CROSSING_BENCHES) --corner $$corner -j 3 \
	    --out build/crossings/$$corner || status=1; \
	  signoff sim crossings/regainlift.toml headroom_tia --corner $$corner -j 3 \
	    -D core=schematic --out build/crossings/core/$$corner || status=1; \
	done; \
	pids=""; for corner in $(CROSSINGS); do \
	  ( s=0; \
	    signoff sim crossings/regainlift.toml $(RECEIVER_CROSSING_BENCHES) --corner $$corner -j 1 \
	      --out build/crossings/receiver/$$corner || s=1; \
	    signoff sim crossings/regainlift.toml rxd --at ipk=1u --at idc=0 --at tmax=0.5n \
	      --corner $$corner -j 1 --out build/crossings/rxd_1u/$$corner || s=1; \
	    signoff sim crossings/regainlift.toml frame_start --at ipk=10u --at idle=0 \
	      --corner $$corner -j 1 --out build/crossings/frame_10u/$$corner || s=1; \
	    exit $$s ) > build/crossings/logs/$$corner.log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	$(PYTHON) -m meas.crossings build/crossings $(CROSSINGS) > build/crossings/table.md || status=1; \
	for part in core receiver rxd_1u frame_10u; do \
	  $(PYTHON) -m meas.crossings build/crossings/$$part $(CROSSINGS) > build/crossings/$$part.md || status=1; \
	done; \
	for part in table core receiver rxd_1u frame_10u; do cat build/crossings/$$part.md; done; exit $$status

# offset with 300 mismatch samples beside CI's 30; the TIA pair stays on its
# schematic, where the specification sets the offset row
mismatch: build
	@rm -rf build/mismatch && mkdir -p build/mismatch
	@status=0; for samples in 30 300; do \
	  signoff sim signoff/regainlift.toml offset --corner slow,fast --samples $$samples -j 3 \
	    --schematic --out build/mismatch/$$samples || status=1; \
	done; \
	$(PYTHON) -m meas.mismatch build/mismatch/30 build/mismatch/300 > build/mismatch/table.md || status=1; \
	cat build/mismatch/table.md; exit $$status

# the datasheet's curves in doc/, from runs with the TIA pair extracted
curves: build
	signoff sim signoff/regainlift.toml ac --corner tt,slow,slow_hot,fast --at cd=1p,2p,3p --out build/curves/ac -j 2
	signoff sim signoff/regainlift.toml noise --corner tt,slow,slow_hot,fast --out build/curves/noise -j 2
	signoff sim signoff/regainlift.toml prbs --corner tt --out build/curves/prbs -j 2
	$(PYTHON) doc/curves.py transistors build/curves doc

# the Verilog-A model's Z_T against the transistors', 2 pF
curves-model: build
	signoff sim signoff/regainlift.toml model --corner tt,slow,slow_hot,fast --out build/curves/model -j 2
	$(PYTHON) doc/curves.py model build/curves/model doc

# long records on the Verilog-A model, outside CI (doc/records.md). Each runs
# the model bench at the four corners for its cards, unless CARDS names them
# (CARDS="tt=FILE slow=FILE ...").
CARDS ?=
record_model = $(if $(CARDS),,signoff sim signoff/regainlift.toml model \
  --corner tt,slow,slow_hot,fast -j 2 --out $(1)/cards)
record_cards = $(or $(CARDS),$(foreach corner,tt slow slow_hot fast,\
  $(corner)=$(1)/cards/spec/model/$(corner)_cd_2p/model_params.inc))

records: records-sensitivity records-ambient records-prbs15

# the receiver's records outside CI, on transistors with the TIA pair
# extracted: the ambient step at the corners other than tt
records-receiver: build
	@rm -rf build/records/receiver
	signoff sim signoff/regainlift.toml ambient_step --corner slow,slow_hot,fast -j 3 \
	  --out build/records/receiver/ambient_step
	@cat build/records/receiver/ambient_step/spec/table.md

# frames from idle, outside CI: 1 uA under vdd ripple at every corner, and
# the 1 uA frame start over 30 mismatch samples at fast (doc/records.md)
records-frames: build
	@rm -rf build/records/frames
	signoff sim records/regainlift.toml frame_ripple --corner tt,slow,slow_hot,fast -j 4 \
	  --out build/records/frames/ripple
	signoff sim records/regainlift.toml frame_start --corner fast --at ipk=1u --samples 30 -j 4 \
	  --out build/records/frames/mismatch
	@cat build/records/frames/ripple/spec/table.md build/records/frames/mismatch/spec/table.md

# the la's end-of-frame reset, la and bias alone: the four corners, and 10
# mismatch samples at slow and fast (doc/datasheet.md)
records-la-reset: build
	@rm -rf build/records/la_reset
	signoff sim records/regainlift.toml la_reset -j 2 --out build/records/la_reset
	@cat build/records/la_reset/spec/table.md

# sensitivity against the noise bench's input noise, extracted core
records-sensitivity: build
	@rm -rf build/records/sensitivity
	$(call record_model,build/records/sensitivity)
	signoff sim signoff/regainlift.toml noise --corner tt,slow,slow_hot,fast -j 2 \
	  --out build/records/sensitivity/noise
	$(PYTHON) -m model.records sensitivity --out build/records/sensitivity \
	  --noise build/records/sensitivity/noise/spec/values.csv --png doc/records_sensitivity.png \
	  $(call record_cards,build/records/sensitivity)

# the DC points on the transistors at tt are CHECK_UA of model/records.py
records-ambient: build
	@rm -rf build/records/ambient
	$(call record_model,build/records/ambient)
	signoff sim records/regainlift.toml ambient --corner tt --at idc=0,10u,25u,50u -j 2 \
	  --out build/records/ambient/transistors
	$(PYTHON) -m model.records ambient --out build/records/ambient \
	  --transistors build/records/ambient/transistors/spec/ambient --png doc/records_ambient.png \
	  $(call record_cards,build/records/ambient)

records-prbs15: build
	@rm -rf build/records/prbs15
	$(call record_model,build/records/prbs15)
	$(PYTHON) -m model.records prbs15 --out build/records/prbs15 $(call record_cards,build/records/prbs15)

clean:
	rm -rf build
