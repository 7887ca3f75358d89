CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
BENCHES := race arbiter tau strike arbiter_offset injector injector_droop chain sleep wake energy
CORNERS := tt slow fast
BENCH ?= race
CORNER ?= tt
SAMPLES ?= 0
PYTHON ?= python3

export PYTHONDONTWRITEBYTECODE = 1

.PHONY: macro test unit signoff bench layout figure datasheet crossings injector-droop race-samples clean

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

# DATASHEET PLOTS
# They are drawn from the last signoff run of signoff/kazrace.toml, which this target does not start.
SPEC ?= build/signoff/kazrace/spec

datasheet:
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet matplotlib
	$(PYTHON) -m doc.plot_datasheet $(SPEC)

# ONE BENCH AT ONE CORNER
bench:
	@case " $(BENCHES) " in *" $(BENCH) "*) ;; *) echo "unknown bench '$(BENCH)'; choose one of: $(BENCHES)"; exit 2;; esac
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; *) echo "unknown corner '$(CORNER)'; choose one of: $(CORNERS)"; exit 2;; esac
	@case "$(SAMPLES)" in ''|*[!0-9]*) echo "SAMPLES must be a count, not '$(SAMPLES)'"; exit 2;; esac
	signoff sim sweeps/kazrace.toml $(BENCH) --corner $(CORNER) --samples $(SAMPLES)

# SWEEPS OUTSIDE CI
# Each block's shortest bench at the crossings of the supply and temperature ranges, one run
# folder a crossing. The logs are summed up in doc/corners.md.
CROSSINGS := slow:vdd=1.32 slow:temp=85 tt:vdd=1.08:temp=85 fast:vdd=1.08 fast:temp=-40
CROSSING_BENCHES := tau strike injector sleep wake chain

crossings: layout
	@mkdir -p build/crossings
	@for crossing in $(CROSSINGS); do \
	  corner=$${crossing%%:*}; settings=$${crossing#*:}; name=$$(echo $$crossing | tr ':=' '__'); \
	  at=$$(echo $$settings | tr ':' ' ' | sed 's/[^ ]*/--at &/g'); \
	  ( signoff sim sweeps/kazrace.toml $(CROSSING_BENCHES) --corner $$corner $$at --samples 0 -j 2 \
	      --out build/crossings/$$name > build/crossings/$$name.log 2>&1; \
	    signoff sim sweeps/kazrace.toml arbiter --corner $$corner $$at --at skew_ps=0.5 --samples 0 \
	      --out build/crossings/$$name-arbiter > build/crossings/$$name-arbiter.log 2>&1 ) & \
	done; wait
	@grep -h "^row\|failed\|error" build/crossings/*.log

injector-droop: layout
	@mkdir -p build/injector_droop
	-signoff sim sweeps/kazrace.toml injector_droop --corner tt,slow,fast --out build/injector_droop/corners
	-signoff sim sweeps/kazrace.toml injector_droop --corner slow --at temp=85 --out build/injector_droop/slow_hot
	-signoff sim sweeps/kazrace.toml injector_droop --corner fast --at temp=-40 --out build/injector_droop/fast_cold

# A missed row here is a finding to record, so the summary still runs; it fails on missing logs.
race-samples: layout
	-signoff sim signoff/kazrace.toml race --corner tt --samples 10 -j 8 --out build/race_samples
	$(PYTHON) -m measure.race_samples build/race_samples

clean:
	rm -rf build spec
