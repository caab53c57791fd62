CONFIG = signoff/tinstart.toml
TYPICAL = tt_1p20V_27C
CORNERS = tt_1p20V_27C,ss_1p08V_m40C,ff_1p32V_85C

.PHONY: test wakeup signoff results review review-seeds review-vntol review-rewake clean

test:
	tclsh tests/all.tcl

wakeup:
	signoff sim $(CONFIG) wakeup --corner $(TYPICAL)

signoff:
	signoff run $(CONFIG)

# tables for the README, from the folder of the last whole run
results:
	tclsh tools/results_table.tcl build/signoff/tinstart

# design-review runs, too long for every landing
review: review-seeds review-vntol review-rewake

review-seeds:
	signoff sim $(CONFIG) wakeup --corner $(TYPICAL) --at seed=30u,3.0u,0.3u,0 --out build/review/seeds

review-vntol:
	signoff sim $(CONFIG) wakeup --corner $(TYPICAL) --at vntol=1u --out build/review/vntol

review-rewake:
	signoff sim $(CONFIG) rewake --corner $(CORNERS) --out build/review/rewake

clean:
	rm -rf build tests/cases/synthetic
