# coolant-dq: the two commands of the README, and the smaller targets they are made of.
#   make lane   the transistor lane at the typical corner: prints its figures, writes the eye plot
#   make lane-half   the same lane at 4.0 Gb/s on the half-rate codes, outside CI
#   make test   the project's tests, then the whole sign-off (its last line is the verdict)
PY     ?= python3
CFG    := signoff/coolant_dq.toml
CORNER ?= tt

.PHONY: lane lane-half test pytest signoff bench blocks zqsearch channel-plot cases lock crossed params wireload2 layout drift

# signoff sim exits non-zero while rows of the lane bench are still open (the model's rows), so the
# lane's own outcome is read from its run folder: its figures and its eye plot must be there.
LANEDIR = build/signoff/coolant_dq.sim.lane/spec/lane/$(CORNER)
lane:
	-signoff sim $(CFG) lane --corner $(CORNER)
	@grep -q '^prbs_errors = ' $(LANEDIR)/command.log 2>/dev/null && test -f $(LANEDIR)/eye.png || \
	  { echo "make lane: the lane did not finish (see $(LANEDIR)/command.log)" >&2; exit 1; }
	mkdir -p doc/img
	cp $(LANEDIR)/eye.png doc/img/eye_$(CORNER).png
	@grep -E '^(prbs_errors|prbs_bits|eye_height_mv|eye_width_ui|energy_pj_bit|duty_pct|cpu_s) = ' $(LANEDIR)/command.log

# The lane at 4.0 Gb/s, at the typical corner and outside CI (benches/blocks.toml, bench lane_half).
LANEHALFDIR = build/lane_half/spec/lane_half/$(CORNER)
lane-half:
	-signoff sim benches/blocks.toml lane_half --corner $(CORNER) --out build/lane_half
	@grep -q '^prbs_errors = ' $(LANEHALFDIR)/command.log 2>/dev/null && test -f $(LANEHALFDIR)/eye_half.png || \
	  { echo "make lane-half: the lane did not finish (see $(LANEHALFDIR)/command.log)" >&2; exit 1; }
	mkdir -p doc/img
	cp $(LANEHALFDIR)/eye_half.png doc/img/eye_half_$(CORNER).png
	@grep -E '^(prbs_errors|prbs_bits|eye_height_mv|eye_width_ui|energy_pj_bit|cpu_s) = ' $(LANEHALFDIR)/command.log

test: pytest signoff

pytest:
	$(PY) -m pytest tests -q

# The whole sign-off; exit 0 on SIGNOFF PASS or OPEN (all that fails is on signoff/pending).
signoff:
	signoff run $(CFG)

# One bench at one corner while working: make bench B=ser4 CORNER=ss. benches/blocks.toml includes
# the sign-off configuration and adds the block benches that carry no row.
BCFG := benches/blocks.toml
bench:
	@test -n "$(B)" || { echo "make bench: name the bench, e.g. make bench B=ser4" >&2; exit 2; }
	signoff sim $(BCFG) $(B) --corner $(CORNER)

# The block benches without rows at tt, ss and ff, outside CI (build/blocks/spec/table.md)
BLOCK_BENCHES = drvleg tx odt dqsrx dqsdly slicer vrefdac pvtdet zqcal
blocks:
	signoff sim $(BCFG) $(BLOCK_BENCHES) --corner tt,ss,ff -j 2 --out build/blocks

# The zqcal block's whole search against the computed comparator at one corner, outside CI: the
# model bench checks the block only at the computed trips (build/zqsearch/spec/zqsearch/CORNER)
zqsearch:
	signoff sim $(BCFG) zqsearch --corner $(CORNER) --out build/zqsearch

# The model's parameter files that the logic bench reads (generated): the model bench at each corner,
# then each corner's params.json checked by the model and copied to model/params/.
PARAMSDIR = build/params
params:
	-signoff sim $(CFG) model --corner tt,ss,ff -j 3 --out $(PARAMSDIR)
	mkdir -p model/params
	for c in tt ss ff; do \
	  log=$(PARAMSDIR)/spec/model/$$c/command.log; \
	  grep -q '^logic_train_failures = 0$$' $$log && ! grep -q '^model: error' $$log || \
	    { echo "make params: the model bench did not finish at $$c (see $$log)" >&2; exit 1; }; \
	  $(PY) -c "import sys; sys.path.insert(0, '.'); from model.params import load_params; load_params(sys.argv[1])" \
	    $(PARAMSDIR)/spec/model/$$c/params.json && cp $(PARAMSDIR)/spec/model/$$c/params.json model/params/$$c.json || exit 1; \
	done

# The block benches at the locked corners and at their crossings, outside CI: build/crossed/table.md
crossed:
	$(PY) scripts/crossed.py

# Every row of the model and the lane at 1x and 2x wire load on every net, outside CI:
# build/wireload2/table.md. BASE=build/signoff/coolant_dq reuses the 1x lanes of a sign-off run.
wireload2:
	$(PY) scripts/wireload2.py -j $(or $(J),3) $(if $(BASE),--base $(BASE))

# The strobe path's delay against temperature and supply at each corner's trained code, outside CI:
# build/drift/table.md and doc/img/strobe_drift.png. RUN is a sign-off run folder whose lanes give
# the trained codes and time margins; CODE=, ZPU= and MARGIN= (e.g. tt=32,ss=29) come first.
RUN ?= build/signoff/coolant_dq
drift:
	$(PY) scripts/strobe_drift.py --run $(RUN) --plot doc/img/strobe_drift.png \
	  $(if $(CODE),--code $(CODE)) $(if $(ZPU),--zpu $(ZPU)) $(if $(MARGIN),--margin $(MARGIN)) \
	  $(if $(LABEL),--label "$(LABEL)")

channel-plot:
	$(PY) scripts/plot_channel.py

cases:
	$(PY) tests/cases/make_cases.py

lock:
	signoff lock

# The logic through the stock OpenROAD flow into build/flow (its figures on stdout), then the plot
# of the routed block in doc/img.
layout:
	$(PY) flow/run.py
	$(PY) scripts/plot_layout.py
