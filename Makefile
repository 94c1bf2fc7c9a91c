CONFIG := signoff/clover_vco.toml
PDK_ROOT ?= /opt/pdk
CORNERS := tt slow_cold fast_hot

.PHONY: setup tables bias port tradeoff vco test signoff plots clean

setup:
	python3 -m pip install --no-cache-dir -q -r requirements.txt

tables:
	python3 scripts/tables.py

# bias block alone from a supply ramp and MODE steps, at tt
bias:
	mkdir -p build/bias
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/bias/
	cd build/bias && PDK=ihp-sg13g2 ngspice -b ../../benches/bias.sp > bias.log 2>&1
	grep -E '^[a-z_0-9]+ = ' build/bias/bias.log

# port admittance of the tri_core at every corner, for the trade-off note
port:
	mkdir -p build/port
	for corner in $(CORNERS); do \
	  signoff sim $(CONFIG) port --corner $$corner || exit 1; \
	  cp build/signoff/clover_vco.sim.port/spec/port/$$corner/run.log build/port/$$corner.log || exit 1; \
	done

tradeoff: port
	python3 scripts/tradeoff.py

# whole VCO at the typical corner
vco:
	signoff sim $(CONFIG) vco --corner tt

test:
	python3 -m pytest -q -p no:cacheprovider
	signoff run $(CONFIG); status=$$?; echo "signoff/pending:"; cat signoff/pending; exit $$status

plots:
	python3 scripts/plots.py

clean:
	rm -rf build
