CONFIG = signoff/tinstart.toml
TYPICAL = tt_1p20V_27C
CORNERS = tt_1p20V_27C,ss_1p08V_m40C,ff_1p32V_85C

.PHONY: test wakeup signoff results review review-seeds review-vntol review-rewake tank-loss layout core-png model duty-cycle clean

test:
	tclsh tests/all.tcl

wakeup:
	signoff sim $(CONFIG) wakeup --corner $(TYPICAL)

signoff:
	signoff run $(CONFIG)

# tables for the README, from the folder of the last whole run
results:
	tclsh tools/results_table.tcl build/signoff

# design-review runs, too long for every landing
review: review-seeds review-vntol review-rewake

review-seeds:
	signoff sim $(CONFIG) wakeup --corner $(TYPICAL) --at seed=30u,3.0u,0.3u,0 --out build/review/seeds

review-vntol:
	signoff sim $(CONFIG) wakeup --corner $(TYPICAL) --at vntol=1u --out build/review/vntol

review-rewake:
	signoff sim $(CONFIG) rewake --corner $(CORNERS) --out build/review/rewake

# open-loop tank resistance at ss, code 7, with each loss taken out in turn
tank-loss:
	tclsh tools/tank_loss.tcl ss_1p08V_m40C build/tank_loss

# the drawn core; Magic leaves EXTBlock out of its GDS, so it is added after
MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout:
	rm -rf build/layout
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl </dev/null >build/layout/core.log 2>&1 || { cat build/layout/core.log; exit 1; }
	@# a script error ends Magic quietly, before its last line
	grep -q '^magic_drc_total = ' build/layout/core.log || { tail -20 build/layout/core.log; exit 1; }
	grep -E '^(wire_|core size|magic_drc)' build/layout/core.log
	klayout -b -r layout/extblock.py -rd gds=build/layout/core.gds

# the envelope model, compiled by OpenVAF for ngspice
model: build/model/tinstart.osdi

build/model/tinstart.osdi: model/tinstart.va
	mkdir -p build/model
	openvaf model/tinstart.va -o $@

# the model fitted at tt by the last whole run, through 100 wake-ups
duty-cycle: model
	tclsh tools/duty_cycle.tcl build/signoff/tinstart/spec/model/$(TYPICAL)/model_card.sp build/duty_cycle

core-png: layout
	klayout -zz -r doc/core_layout.py -rd gds=build/layout/core.gds -rd png=doc/core_layout.png

clean:
	rm -rf build tests/cases/synthetic
