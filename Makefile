# KRAB build, tests and sign-off

SHELL    := /bin/bash
ifeq ($(PDK_ROOT),)
$(error PDK_ROOT is not set: it names the folder that holds the kits sky130A and ihp-sg13g2)
endif

KIT      ?= sky130
KITS     := sky130 sg13g2
CONFIGS  := prims_sky130 prims_sg13g2

# Magic's tech per kit
magicrc_sky130 := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
magicrc_sg13g2 := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

# Benches per kit
benches_sky130  := tb_mirror_ratio tb_pair_ratio
benches_sg13g2  := tb_mirror_ratio_sg13g2 tb_pair_ratio_sg13g2

# Magic without a display
MAGIC := magic -dnull -noconsole

# Timed step: $(call timed,STEP,COMMANDS)
# The CI budget is read from the ci-step lines it prints.
timed = t=$$(date +%s); ( $(2) ); rc=$$?; echo "ci-step $(1): $$(( $$(date +%s) - t )) s"; exit $$rc

# Galleries, the kit's LVS, the guard rings, then sign-off
.PHONY: all gallery galleries benches tests test signoff clean
all: galleries lvs-kit-sg13g2 check-guards signoff

# Rebuild the gallery from nothing, so no file of an older run is signed off.
gallery:
	@case "$(KIT)" in sky130|sg13g2) ;; *) echo "KIT must be sky130 or sg13g2, not '$(KIT)'"; exit 1;; esac
	@$(call timed,gallery $(KIT),set -e; rm -rf build/$(KIT); \
	  $(MAGIC) -rcfile $(magicrc_$(KIT)) prims/gallery/$(KIT).tcl </dev/null; \
	  prims/netlist.sh $(KIT) $$(cd build/$(KIT)/xschem && ls *.sch | sed 's/\.sch$$//'); \
	  $(MAKE) --no-print-directory benches KIT=$(KIT))

# Netlist the benches to ngspice decks
benches:
	@if [ -n "$(benches_$(KIT))" ]; then prims/netlist.sh --bench $(KIT) $(benches_$(KIT)); fi

# Every kit's gallery
galleries:
	@for k in $(KITS); do $(MAKE) --no-print-directory gallery KIT=$$k || exit 1; done

# Own tests, one Magic process per kit
# Each kit's run goes on when another fails, so that the log shows both. Magic may exit 0 on a
# script it could not run, so each run's summary line must be there too.
summary_re = ^$(1): [0-9]+ passed, [0-9]+ failed$$
tests:
	@mkdir -p build
	@rc=0; $(foreach k,$(KITS),( $(call timed,tests $(k),set -o pipefail; \
	  KRAB_TEST_KIT=$(k) $(MAGIC) -rcfile $(magicrc_$(k)) tests/run.tcl </dev/null \
	  | tee build/tests_$(k).out && grep -Eq '$(call summary_re,$(k))' build/tests_$(k).out \
	  || { echo "tests $(k): the runner failed or printed no summary line"; exit 1; }) ) || rc=1;) \
	  exit $$rc

# Gallery, own tests, the kit's LVS, the guard rings, sign-off
test: galleries tests lvs-kit-sg13g2 check-guards signoff

# Sign off every configuration
signoff:
	@rc=0; for c in $(CONFIGS); do ( $(call timed,signoff $$c,signoff run signoff/$$c.toml) ) || rc=1; done; exit $$rc

# Kit's KLayout LVS of a gallery
# It serves sg13g2 only, and says so for another KIT.
.PHONY: lvs-kit lvs-kit-sg13g2
lvs-kit:
	@$(call timed,lvs-kit $(KIT),python3 checks/lvs_kit.py $(KIT))

lvs-kit-sg13g2:
	@$(MAKE) --no-print-directory lvs-kit KIT=sg13g2

# Guard ring around each npn array of a gallery
.PHONY: check-guard check-guards
check-guard:
	@$(call timed,check-guard $(KIT),$${PYTHON_EXE:-python3} checks/guard_ring.py $(KIT) build/$(KIT)/gds/*.gds)

# Every kit's guard rings
# Each kit's check runs when another fails, so that the log shows both.
check-guards:
	@rc=0; for k in $(KITS); do $(MAKE) --no-print-directory check-guard KIT=$$k || rc=1; done; exit $$rc

# Crossing corners
crossings_config = signoff/crossings/$(NAME).toml
crossings_out = build/crossings/$(NAME)
.PHONY: crossings
crossings:
	@if [ -z "$(NAME)" ] || [ ! -f "$(crossings_config)" ]; then \
	  echo "crossings: NAME='$(NAME)' has no crossings configuration signoff/crossings/$(NAME).toml;" \
	    "there is one for: $$(cd signoff/crossings && ls *.toml | sed 's/\.toml$$//' | xargs)"; exit 1; fi
	@t=$$(date +%s); mkdir -p build/crossings; \
	  echo "crossings $(NAME): building the galleries"; \
	  $(MAKE) --no-print-directory galleries || exit 1; \
	  echo "crossings $(NAME): signoff run $(crossings_config) --only spec"; \
	  signoff run $(crossings_config) --only spec | tee $(crossings_out).log; rc=$${PIPESTATUS[0]}; \
	  echo "crossings $(NAME): tables from the run's spec/values.csv into $(crossings_out).md"; \
	  python3 signoff/crossings/table.py $(crossings_config) > $(crossings_out).md \
	    && cat $(crossings_out).md || rc=1; \
	  echo "crossings $(NAME): $$(( $$(date +%s) - t )) s, exit $$rc; signoff: $$(tail -n 1 $(crossings_out).log)"; \
	  exit $$rc

# Random draw of generator options, outside CI
# SEED is required, so that every draw names its seed.
.PHONY: draw
draw: COUNT ?= 30
draw: PROFILE ?= table
draw:
	@if [ -z "$(SEED)" ]; then echo "draw: give a seed, for example make draw SEED=1 COUNT=30"; exit 1; fi
	@python3 prims/draw/draw.py run $(SEED) $(COUNT) $(PROFILE)

# Remove the build folder
clean:
	rm -rf build
