# kazrace make targets. `make macro` runs the whole macro at tt, `make test` is what CI runs.

CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
BENCHES := race arbiter tau strike arbiter_offset injector chain sleep wake energy
CORNERS := tt slow fast
BENCH ?= race
CORNER ?= tt
SAMPLES ?= 0
PYTHON ?= python3

export PYTHONDONTWRITEBYTECODE = 1

.PHONY: macro test unit signoff bench layout figure clean

# MAIN JOB
macro:
	signoff sim signoff/kazrace.toml race --corner tt --samples 2

# TESTS
test: unit signoff

unit:
	$(PYTHON) -m unittest discover -s tests/cases -t . -v

signoff: layout
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

# CORE LAYOUT
# Magic reports a failed script only by what it leaves unwritten.
layout:
	rm -rf build/layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/kazrace_core.tcl < /dev/null
	@test -f build/layout/kazrace_core.mag && test -f build/layout/kazrace_core.gds || { echo "layout script failed"; exit 1; }

figure: layout
	$(PYTHON_EXE) layout/plot_core.py

# ONE BENCH AT ONE CORNER
bench:
	@case " $(BENCHES) " in *" $(BENCH) "*) ;; *) echo "unknown bench '$(BENCH)'; choose one of: $(BENCHES)"; exit 2;; esac
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; *) echo "unknown corner '$(CORNER)'; choose one of: $(CORNERS)"; exit 2;; esac
	@case "$(SAMPLES)" in ''|*[!0-9]*) echo "SAMPLES must be a count, not '$(SAMPLES)'"; exit 2;; esac
	signoff sim signoff/kazrace.toml $(BENCH) --corner $(CORNER) --samples $(SAMPLES)

clean:
	rm -rf build spec
