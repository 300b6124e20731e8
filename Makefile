# Characterisation flow of uxtc
CELLS := a21oi_1 mux2_2 fa_1 nand3_4 o2bb2ai_1 clkbuf_8 inv_1 nand2_1
POINTS := tt_n40C_1v80 tt_025C_1v80 tt_125C_1v80 tt_n40C_1v20 tt_025C_1v20 tt_125C_1v20

# Cell points that are left out of the written libraries, each listed with its reason in
# signoff/pending
LEFT_OUT := tt_n40C_1v20/fa_1
JOBS ?= 2
EXTRACTED := a21oi_1 mux2_2 fa_1 nand3_4 o2bb2ai_1 clkbuf_8 inv_1 nand2_1

# The fixed sample that CI characterises afresh. Every other cell and point comes from
# the committed per-cell files in liberty/.
SAMPLE_CELLS := a21oi_1 mux2_2
SAMPLE_POINTS := tt_025C_1v80 tt_n40C_1v20

UXTC := target/release/uxtc
PREFIX := sky130_fd_sc_hd__
SOURCES := $(shell find src -name '*.rs') build.rs Cargo.toml Cargo.lock
DECKS := $(wildcard decks/*.sp)
CONFIG := $(wildcard config/*.toml)

LIBRARIES := $(foreach p,$(POINTS),build/lib/$(p).lib)

cells_at = $(filter-out $(patsubst $(1)/%,%,$(filter $(1)/%,$(LEFT_OUT))),$(CELLS))
sampled = $(and $(filter $(1),$(SAMPLE_POINTS)),$(filter $(2),$(SAMPLE_CELLS)))
per_cell = $(if $(call sampled,$(1),$(2)),build/lib,liberty)/$(1)/$(PREFIX)$(2).lib

.PHONY: all check-inputs libraries liberty designs paths verify-power test extract clean
.DELETE_ON_ERROR:

all: check-inputs libraries

libraries: $(LIBRARIES)

$(UXTC): $(SOURCES)
	cargo build --release --locked
	touch $@

# Per-cell characterisation
define cell_rule
build/lib/$(1)/$(PREFIX)$(2).lib: $(UXTC) $(DECKS) $(CONFIG) tests/cases/$(PREFIX)$(2).spice
	$(UXTC) characterize --point $(1) --cell $(2) -j $(JOBS)
endef
$(foreach p,$(POINTS),$(foreach c,$(CELLS),$(eval $(call cell_rule,$(p),$(c)))))

# Merged library per point, from the sample's fresh files and the committed ones. Each
# merge waits for a passing check-inputs, which make -j would otherwise run beside it.
# The order-only prerequisite runs the check on every call without making the merged
# libraries out of date.
committed = $(filter liberty/%,$(foreach c,$(call cells_at,$(1)),$(call per_cell,$(1),$(c))))
define merge_rule
build/lib/$(1).lib: $(UXTC) $(foreach c,$(call cells_at,$(1)),$(call per_cell,$(1),$(c))) | check-inputs
	$(UXTC) merge --point $(1) --output $$@ $(foreach c,$(call cells_at,$(1)),$(call per_cell,$(1),$(c)))
endef
$(foreach p,$(POINTS),$(eval $(call merge_rule,$(p))))

# Every committed file that a merge takes must come from this tree's library sources,
# decks, configuration and netlist, with the text that its sidecar names. Fault builds
# merge with uxtc merge directly, since their patch changes the tree's digest.
check-inputs: $(UXTC)
	$(UXTC) check-inputs $(foreach p,$(POINTS),$(call committed,$(p)))

# Every per-cell file characterised afresh and committed. Sign-off's rebuilt check holds
# the sample's committed files to CI's fresh ones.
liberty: $(foreach p,$(POINTS),$(foreach c,$(call cells_at,$(p)),build/lib/$(p)/$(PREFIX)$(c).lib))
	@$(foreach p,$(POINTS),mkdir -p liberty/$(p) && \
	  $(foreach c,$(call cells_at,$(p)),cp build/lib/$(p)/$(PREFIX)$(c).lib build/lib/$(p)/$(PREFIX)$(c).json liberty/$(p)/ &&) true &&) true

# Every design mapped, proved, timed and read back with every merged library. The
# committed report comes from `uxtc designs` with its default output.
DESIGN_INPUTS := $(wildcard tests/cases/designs/*.v tests/cases/designs/reference/*.v scripts/*.tcl)

designs: build/designs/designs.md

build/designs/designs.md: $(UXTC) $(LIBRARIES) $(DESIGN_INPUTS)
	$(UXTC) designs -j $(JOBS) --output $@

# The longest paths of every mapped design in OpenSTA and in one ngspice deck each, on
# the netlists that the mapping above wrote
paths: $(UXTC) build/designs/designs.md
	$(UXTC) paths -j $(JOBS) --output build/paths/paths.md

# Our own power check of every merged library. make -j N JOBS=1 checks N points at once
# with one worker each, so that each worker loads the models once for each cell.
POWER_DECKS := $(wildcard decks/power/*.sp)
POWER_RESULTS := $(foreach p,$(POINTS),build/power/$(p).json)

verify-power: $(POWER_RESULTS)

build/power/%.json: $(UXTC) build/lib/%.lib $(POWER_DECKS)
	$(UXTC) verify-power --point $* -j $(JOBS)

# Extraction from the kit's layouts
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

extract:
	@for cell in $(EXTRACTED); do \
	  CELL=$(PREFIX)$$cell OUT=tests/cases magic -dnull -noconsole \
	    -rcfile $(MAGICRC) scripts/extract.tcl </dev/null || exit 1; \
	done

# The second simulation compares against these cells' libraries.
SECOND := build/lib/tt_025C_1v80/$(PREFIX)a21oi_1.lib build/lib/tt_025C_1v80/$(PREFIX)mux2_2.lib

# The step check covers the 1.80 V points and the coldest low-supply point, where
# delays are longest.
STEP_POINTS := tt_n40C_1v80 tt_025C_1v80 tt_125C_1v80 tt_n40C_1v20
STEP_CELLS := a21oi_1 nand3_4 mux2_2

test: $(UXTC) $(SECOND)
	cargo test --release --locked
	scripts/check_extract.sh a21oi_1
	@for point in $(STEP_POINTS); do \
	  for cell in $(STEP_CELLS); do \
	    $(UXTC) step-check --point $$point --cell $$cell -j $(JOBS) || exit 1; \
	  done; \
	done

clean:
	rm -rf build
