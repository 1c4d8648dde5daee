# dubiq build and runs

DESIGN ?= designs/demonstrator.toml
RULES ?= rules/sg13g2.toml
BUILD ?= build
DUBIQ = target/release/dubiq
VIEW_FILES = $(BUILD)/pcma/pcma.spice $(BUILD)/pcma/pcma.gds $(BUILD)/pcma/pcma.lef \
	$(BUILD)/cut/cut.spice $(BUILD)/switches/switches.spice \
	$(BUILD)/benches/gain.sp $(BUILD)/benches/.spiceinit
CURRENTS_DECKS = $(BUILD)/benches/currents

SHELL = /bin/bash

export PDK_ROOT ?= /opt/pdk
export PDK = ihp-sg13g2

.PHONY: all tool views commit-views test signoff signoff-core crossings finger-study commit-finger \
	currents currents-crossings commit-currents cut-cost commit-cut-cost switches bias-load size commit-size clean

all: views

# Build the tool
tool:
	cargo build --release --locked

# Write every view of the design
views: tool
	$(DUBIQ) compile $(DESIGN) --rules $(RULES) --out $(BUILD)
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $(BUILD)/benches/.spiceinit
	@for file in $(VIEW_FILES); do \
	    test -f "$$file" || { echo "views: $$file is missing"; exit 1; }; \
	    echo "views: wrote $$file"; \
	done
	@decks=$$(find $(CURRENTS_DECKS) -maxdepth 1 -type f 2>/dev/null | wc -l); \
	    test "$$decks" -gt 0 || { echo "views: no currents decks in $(CURRENTS_DECKS)"; exit 1; }; \
	    echo "views: wrote $$decks currents decks into $(CURRENTS_DECKS)"

# Refresh the committed views after a design change
commit-views: views
	cp $(BUILD)/pcma/pcma.spice views/pcma.spice
	cp $(BUILD)/pcma/pcma.lef views/pcma.lef

# Run the tool's own tests
test:
	cargo test --release --locked --tests

# Sign off the core cells
signoff: signoff-core

signoff-core: views
	signoff run signoff/core.toml

# Run the shortest bench at the crossing corners
crossings: views
	bash benches/crossings.sh $(BUILD)

# Run the finger study, the leakage runs and the steps outside CI
finger-study: tool
	bash benches/finger/study.sh benches/finger/candidates $(BUILD) $(DESIGN)
	bash benches/finger/leak.sh $(BUILD)
	bash benches/finger/step.sh $(BUILD)

# Refresh the committed study results after a study run
commit-finger:
	mkdir -p designs/finger
	cp $(BUILD)/finger/ranges.csv $(BUILD)/finger/floors.csv $(BUILD)/finger/mismatch.csv $(BUILD)/finger/step.csv designs/finger/
	chosen=$$(awk '$$1 == "chosen" { print $$2 }' benches/finger/candidates); \
	    cp $(BUILD)/finger/$$chosen.csv designs/finger/$$chosen.csv
	{ echo "# make commit-finger wrote this file from $(BUILD)/finger/leak.csv, INJCT at 0.05, 0.2 and 0.8 V"; \
	    awk -F, 'NR == 2 || ($$7 == "0.05" || $$7 == "0.2" || $$7 == "0.8")' $(BUILD)/finger/leak.csv; } > designs/finger/leak.csv

# Run the currents bench of the circuit under test outside CI
currents: views
	bash benches/currents.sh $(BUILD) $(DESIGN)

# Run the currents bench at the crossings outside CI
currents-crossings: views
	bash benches/currents_crossings.sh $(BUILD) $(DESIGN)

# Refresh the committed currents after a currents run
commit-currents:
	mkdir -p designs/currents
	cp $(BUILD)/currents/currents.csv designs/currents/$(basename $(notdir $(DESIGN))).csv

# Run the switches bench at every corner and the crossings outside CI
switches: views
	bash benches/each_corner.sh switches $(BUILD)/switches/switches.spice $(BUILD) crossings

# Run the BIAS load bench at every corner outside CI
bias-load: views
	bash benches/each_corner.sh bias_load $(BUILD)/pcma/pcma.spice $(BUILD)

# Size the mirror for the committed currents outside CI, keeping the report and failing when the sizer fails
FINGER ?= designs/finger/regulated_gain_2x10_r1.csv
TOLERANCE ?= 0.1
SIZE_COMMAND = $(DUBIQ) size designs/currents/$(notdir $(DESIGN:.toml=.csv)) $(DESIGN) --finger $(FINGER) --tolerance $(TOLERANCE) --rules $(RULES) --out $(BUILD)/size/sized.toml
size: tool
	mkdir -p $(BUILD)/size
	set -o pipefail; { echo "# make size wrote this report: $(SIZE_COMMAND)"; \
	    $(SIZE_COMMAND) 2>&1; } | tee $(BUILD)/size/report.txt

# Refresh the committed sizing report after a size run
commit-size:
	mkdir -p designs/size
	cp $(BUILD)/size/report.txt designs/size/$(notdir $(DESIGN:.toml=.txt))
	if [ -f $(BUILD)/size/sized.toml ]; then \
	    cp $(BUILD)/size/sized.toml designs/size/$(notdir $(DESIGN)); \
	    cp $(BUILD)/size/sized.words.csv designs/size/$(notdir $(DESIGN:.toml=.words.csv)); \
	fi

# Time one operating point of one half for several gate counts
cut-cost: tool
	bash benches/cut_cost.sh $(BUILD) $(DESIGN)

# Refresh the committed cost table after a cost run
commit-cut-cost:
	mkdir -p designs/currents
	cp $(BUILD)/cost/cost.csv designs/currents/cost.csv

clean:
	rm -rf $(BUILD)
