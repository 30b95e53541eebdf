BUILD := build/cmake
HOP := $(BUILD)/hopdelay
JOBS ?= $(shell nproc)
CORNER ?= typ
CASES ?= line2k line100 short light
BENCH_STAGES ?= 1000
LIB := build/lib/$(CORNER)/hopdelay_$(CORNER).lib
APT_PACKAGES := cmake g++ make pkg-config rsync git patch python3 ccache libgtest-dev libeigen3-dev libtomlplusplus-dev \
	libcli11-dev libssl-dev libfmt-dev python3-matplotlib time
SUDO := $(shell [ "$$(id -u)" -eq 0 ] || echo sudo)
STAMP = date +'%H:%M:%S'
TOOK = echo "$(1) took $$(( $$(date +%s) - start )) s"

# an absolute path, because signoff's fault builds run in a copy of the project under /var/tmp and must
# find the cache that the main build filled
export CCACHE_DIR ?= $(CURDIR)/build/ccache

.PHONY: deps build test lib grids cases delay reference compare plots sweep run read-all sta readback yosys bench signoff check

deps:
	@start=$$(date +%s); missing=""; \
	for package in $(APT_PACKAGES); do dpkg -s $$package >/dev/null 2>&1 || missing="$$missing $$package"; done; \
	if [ -n "$$missing" ]; then \
	  echo "installing$$missing"; \
	  $(SUDO) apt-get update -qq && $(SUDO) env DEBIAN_FRONTEND=noninteractive apt-get install -y -qq $$missing || exit $$?; \
	fi; \
	$(call TOOK,install)
	@for tool in ngspice sta yosys signoff; do \
	  command -v $$tool >/dev/null || { echo "error: $$tool is not on PATH"; exit 1; }; \
	done
	@[ -n "$$PDK_ROOT" ] || { echo "error: PDK_ROOT is not set"; exit 1; }

build:
	@start=$$(date +%s); \
	cmake -S . -B $(BUILD) -DCMAKE_BUILD_TYPE=Release && \
	cmake --build $(BUILD) -j $(JOBS) && \
	$(call TOOK,build)

test: build
	@start=$$(date +%s); \
	(cd $(BUILD) && ctest --output-on-failure -j $(JOBS)) && \
	$(call TOOK,unit tests)

lib: build
	@echo "characterisation of $(CORNER) started at $$($(STAMP))"
	@start=$$(date +%s); \
	$(HOP) characterize --corner $(CORNER) --out $(LIB) --jobs $(JOBS) && \
	$(call TOOK,characterisation of $(CORNER))

# placement is run when a cell or a range changes and its grid files are committed; CI characterises at them
grids: build
	$(HOP) characterize --corner typ --place --out $(LIB) --jobs $(JOBS)

# every case must lie inside the index ranges of the library just written
cases: build
	@start=$$(date +%s); \
	for case in $(CASES); do $(HOP) cases tests/cases/$$case.toml --lib $(LIB) || exit 1; done; \
	changed=$$(git status --porcelain -- tests/cases); \
	if [ -n "$$changed" ]; then echo "error: regenerated cases differ from the committed ones:"; echo "$$changed"; git diff --stat -- tests/cases; exit 1; fi; \
	$(call TOOK,cases)

# the kit's tables reach twice their index on these cases only (design review T4)
KIT_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
KIT_CASES ?= line2k short

# the default driver, and the paper's linear driver with the own tables and, where they reach, the kit's
delay: build
	@mkdir -p build/delay
	@start=$$(date +%s); \
	for case in $(CASES); do \
	  inputs="--verilog tests/cases/$$case/design.v --sdc tests/cases/$$case/design.sdc --spef tests/cases/$$case/design.spef"; \
	  $(HOP) delay --jobs $(JOBS) --lib $(LIB) $$inputs --sdf build/delay/$$case.sdf --csv build/delay/$$case.csv || exit 1; \
	  $(HOP) delay --jobs $(JOBS) --driver linear --lib $(LIB) $$inputs --sdf build/delay/$$case.linear_own.sdf \
	    --csv build/delay/$$case.linear_own.csv >build/delay/$$case.linear_own.log || exit 1; \
	done; \
	for case in $(filter $(KIT_CASES),$(CASES)); do \
	  $(HOP) delay --jobs $(JOBS) --driver linear --lib $(KIT_LIB) --verilog tests/cases/$$case/design.v \
	    --sdc tests/cases/$$case/design.sdc --spef tests/cases/$$case/design.spef --sdf build/delay/$$case.linear_kit.sdf \
	    --csv build/delay/$$case.linear_kit.csv >build/delay/$$case.linear_kit.log || exit 1; \
	done; \
	$(call TOOK,delay)

reference: build
	@echo "reference started at $$($(STAMP))"
	@start=$$(date +%s); \
	for case in $(CASES); do \
	  $(HOP) reference --case tests/cases/$$case.toml --lib $(LIB) --corner $(CORNER) --out build/reference/$$case.csv \
	    --jobs $(JOBS) || exit 1; \
	done; \
	$(call TOOK,reference)

compare:
	@start=$$(date +%s); \
	calculators=$$(bash sta/calculators.sh) || exit 1; \
	inputs=""; \
	for case in $(CASES); do \
	  inputs="$$inputs --hopdelay build/delay/$$case.csv --reference build/reference/$$case.csv --label $$case"; \
	  inputs="$$inputs --column $$case:linear_own=build/delay/$$case.linear_own.csv"; \
	  case " $(KIT_CASES) " in *" $$case "*) \
	    inputs="$$inputs --column $$case:linear_kit=build/delay/$$case.linear_kit.csv";; esac; \
	  for library in own kit; do for calculator in $$calculators; do \
	    inputs="$$inputs --column $$case:$${calculator}_$$library=build/sta/$$case.$$library.$$calculator.csv"; \
	  done; done; \
	done; \
	$(HOP) compare $$inputs $(COMPARE_OPTIONS) && \
	$(call TOOK,compare)

# the histograms as PNG files, and the far-end waveforms of one line2k sink from ngspice and both drivers
PLOT_POINT ?= d_inv4_0p1:fall:r_inv4_0p1_4/A
PLOTS := build/plots

plots: build
	@rm -rf $(PLOTS) && mkdir -p $(PLOTS)
	@start=$$(date +%s); \
	inputs="--verilog tests/cases/line2k/design.v --sdc tests/cases/line2k/design.sdc --spef tests/cases/line2k/design.spef"; \
	for driver in two-region linear; do \
	  $(HOP) delay --jobs $(JOBS) --driver $$driver --lib $(LIB) $$inputs --sdf $(PLOTS)/$$driver.sdf --csv $(PLOTS)/$$driver.csv \
	    --waveform $(PLOT_POINT) --waveform-out $(PLOTS)/$$driver.wave.csv >$(PLOTS)/$$driver.log || exit 1; \
	done; \
	$(HOP) reference --case tests/cases/line2k.toml --lib $(LIB) --corner $(CORNER) --jobs $(JOBS) \
	  --cells $$(awk -v i=$$(echo $(PLOT_POINT) | cut -d: -f1) '$$2 == i { print $$1 }' tests/cases/line2k/design.v) \
	  --out $(PLOTS)/reference.csv --waveform $(PLOT_POINT) --waveform-out $(PLOTS)/ngspice.wave.csv >$(PLOTS)/reference.log || exit 1; \
	$(MAKE) --no-print-directory compare COMPARE_OPTIONS="--plot $(PLOTS) --waveform ngspice=$(PLOTS)/ngspice.wave.csv \
	  --waveform two_region=$(PLOTS)/two-region.wave.csv --waveform linear=$(PLOTS)/linear.wave.csv" >$(PLOTS)/compare.txt || exit 1; \
	ls $(PLOTS)/*.png | wc -l | xargs echo "PNG files in $(PLOTS):"; \
	$(call TOOK,plots)

# the line2k sweep, run by hand and kept out of CI, with the linear driver and OpenSTA's calculators beside
SWEEP := build/sweep

# a benchmark, not a test: the figures are printed and no time fails it
bench: build
	@[ -f $(LIB) ] || { echo "error: $(LIB) is missing, run make lib"; exit 1; }
	@start=$$(date +%s); \
	for stages in $(BENCH_STAGES); do \
	  HOP=$(HOP) LIB=$(LIB) bash benches/bench.sh $$stages build/bench/chain$$stages || exit 1; \
	done; \
	$(call TOOK,bench)

sweep: build
	@[ -f $(LIB) ] || { echo "error: $(LIB) is missing, run make lib"; exit 1; }
	@echo "sweep started at $$($(STAMP))"
	@start=$$(date +%s); \
	calculators=$$(bash sta/calculators.sh) || exit 1; \
	python3 benches/sweep_case.py tests/cases/sweep.list --out $(SWEEP)/sweep.toml && \
	$(HOP) cases $(SWEEP)/sweep.toml --lib $(LIB) && \
	inputs="--verilog $(SWEEP)/sweep/design.v --sdc $(SWEEP)/sweep/design.sdc --spef $(SWEEP)/sweep/design.spef" && \
	$(HOP) delay --jobs $(JOBS) --lib $(LIB) $$inputs --sdf $(SWEEP)/delay.sdf --csv $(SWEEP)/delay.csv >$(SWEEP)/delay.log && \
	$(HOP) delay --jobs $(JOBS) --driver linear --lib $(LIB) $$inputs --sdf $(SWEEP)/linear_own.sdf --csv $(SWEEP)/linear_own.csv \
	  >$(SWEEP)/linear_own.log && \
	$(HOP) delay --jobs $(JOBS) --driver linear --lib $(KIT_LIB) $$inputs --sdf $(SWEEP)/linear_kit.sdf --csv $(SWEEP)/linear_kit.csv \
	  >$(SWEEP)/linear_kit.log && \
	$(call TOOK,sweep delay) && \
	rm -rf $(SWEEP)/sta && \
	for library in own kit; do for calculator in $$calculators; do echo $$library $$calculator; done; done | \
	  xargs -P $(JOBS) -L 1 sh -c 'HOP_CASE=sweep HOP_CASE_DIR=$(SWEEP)/sweep HOP_OUT=$(SWEEP)/sta HOP_LIBRARY=$$0 \
	    HOP_CALCULATOR=$$1 sta -no_init -no_splash -exit sta/dcalc.tcl >$(SWEEP)/sta.$$0.$$1.log || exit 255' && \
	$(call TOOK,sweep OpenSTA) && \
	$(HOP) reference --case $(SWEEP)/sweep.toml --lib $(LIB) --corner $(CORNER) --out $(SWEEP)/reference.csv \
	  --jobs $(JOBS) --work $(SWEEP)/run --cache $(SWEEP)/cache >$(SWEEP)/reference.log && \
	tail -n 1 $(SWEEP)/reference.log && \
	columns="--column sweep:linear_own=$(SWEEP)/linear_own.csv --column sweep:linear_kit=$(SWEEP)/linear_kit.csv" && \
	for library in own kit; do for calculator in $$calculators; do \
	  columns="$$columns --column sweep:$${calculator}_$$library=$(SWEEP)/sta/sweep.$$library.$$calculator.csv"; \
	done; done && \
	$(HOP) compare --hopdelay $(SWEEP)/delay.csv --reference $(SWEEP)/reference.csv --label sweep $$columns \
	  >$(SWEEP)/compare.txt && \
	sed -n '/^times in ps/,/^stage delay, driver input/p;/^median |error|/,$$p' $(SWEEP)/compare.txt && \
	$(call TOOK,sweep)

read-all:
	@start=$$(date +%s); \
	sta -no_init -exit sta/read_all.tcl && \
	HOP_LIBERTY=committed sta -no_init -exit sta/read_all.tcl && \
	$(call TOOK,read-all)

yosys:
	@start=$$(date +%s); \
	bash yosys/map.sh && \
	$(call TOOK,yosys)

# every delay calculator of sta/calculators.sh with the kit's and the own library
sta:
	@rm -rf build/sta && mkdir -p build/sta
	@start=$$(date +%s); \
	calculators=$$(bash sta/calculators.sh) || exit 1; \
	for case in $(CASES); do for library in kit own; do for calculator in $$calculators; do \
	  HOP_CASE=$$case HOP_LIBRARY=$$library HOP_CALCULATOR=$$calculator sta -no_init -no_splash -exit sta/dcalc.tcl \
	    || exit 1; \
	done; done; done; \
	$(call TOOK,sta)

readback:
	@start=$$(date +%s); \
	for case in $(CASES); do for driver in "" linear_own; do \
	  HOP_CASE=$$case HOP_DRIVER=$$driver sta -no_init -no_splash -exit sta/sdf_readback.tcl || exit 1; \
	done; done; \
	for case in $(filter $(KIT_CASES),$(CASES)); do \
	  HOP_CASE=$$case HOP_DRIVER=linear_kit sta -no_init -no_splash -exit sta/sdf_readback.tcl || exit 1; \
	done; \
	$(call TOOK,readback)

signoff:
	@echo "signoff started at $$($(STAMP))"
	@start=$$(date +%s); status=0; \
	signoff run signoff/hopdelay.toml || status=$$?; \
	$(call TOOK,signoff); \
	if command -v ccache >/dev/null; then ccache --show-stats; fi; \
	exit $$status

run: deps build
	@[ -f $(LIB) ] || $(MAKE) --no-print-directory lib
	$(MAKE) --no-print-directory cases delay reference sta compare

check: deps
	$(MAKE) --no-print-directory test
	$(MAKE) --no-print-directory lib
	$(MAKE) --no-print-directory cases delay reference sta compare plots readback read-all yosys bench
	$(MAKE) --no-print-directory signoff
