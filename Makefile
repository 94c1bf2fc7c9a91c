CONFIG := signoff/clover_vco.toml
PDK_ROOT ?= /opt/pdk
CORNERS := tt slow_cold fast_hot

.PHONY: setup tables layout layout-picture bias port tradeoff vco startup test signoff plots clean

setup:
	python3 -m pip install --no-cache-dir -q -r requirements.txt

tables:
	python3 scripts/tables.py

# drawn tri_core (build/gds/tri_core.gds) and its picture in doc/
PYTHON_EXE ?= /opt/eda/bin/python3
export PYTHON_EXE PDK_ROOT

layout:
	python3 layout/tri_core.py
	signoff extract signoff/tri_core.toml tri_core -D extracted=""
	python3 layout/merge_fingers.py build/extracted/tri_core.spice build/extracted/tri_core.merged.spice

layout-picture: layout
	$(PYTHON_EXE) layout/picture.py build/gds/tri_core.gds doc/tri_core_layout.png 900

# bias block alone from a supply ramp and MODE steps, at one corner (CORNER=tt by default)
CORNER ?= tt
CORNER_tt := mos_tt hbt_typ cap_typ res_typ 1.20 27
CORNER_slow_cold := mos_ss hbt_wcs cap_wcs res_wcs 1.14 -40
CORNER_fast_hot := mos_ff hbt_bcs cap_bcs res_bcs 1.26 85
BIAS_RUN := build/bias/$(CORNER)

bias:
	@test -n "$(CORNER_$(CORNER))" || { echo "unknown corner $(CORNER)"; exit 1; }
	mkdir -p $(BIAS_RUN)
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $(BIAS_RUN)/
	set -- $(CORNER_$(CORNER)); sed \
	  -e 's|^\.include \.\./cells/|.include $(CURDIR)/cells/|' \
	  -e "s|^\.lib cornerMOSlv\.lib .*|.lib cornerMOSlv.lib $$1|" \
	  -e "s|^\.lib cornerHBT\.lib .*|.lib cornerHBT.lib $$2|" \
	  -e "s|^\.lib cornerCAP\.lib .*|.lib cornerCAP.lib $$3|" \
	  -e "s|^\.lib cornerRES\.lib .*|.lib cornerRES.lib $$4|" \
	  -e "s|^\.param vdd=.*|.param vdd=$$5|" \
	  -e "s|^\.temp .*|.temp $$6|" \
	  benches/bias.sp > $(BIAS_RUN)/bias.sp
	cd $(BIAS_RUN) && PDK=ihp-sg13g2 ngspice -b bias.sp > bias.log 2>&1
	grep -E '^[a-z_0-9]+ = ' $(BIAS_RUN)/bias.log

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
vco: layout
	signoff sim $(CONFIG) vco --corner tt

# drawn tri_core from the supply ramp at the typical corner
startup: layout
	signoff sim signoff/tri_core.toml startup --corner tt

test: layout
	python3 -m pytest -q -p no:cacheprovider
	signoff run signoff/tri_core.toml; drawn=$$?; \
	signoff run $(CONFIG); status=$$?; \
	echo "signoff/pending:"; cat signoff/pending; [ $$drawn -eq 0 ] && [ $$status -eq 0 ]

plots:
	python3 scripts/plots.py

clean:
	rm -rf build

# block benches once at the crossed corners, outside CI (JOBS ngspice runs at once)
JOBS ?= 2
CROSSING_ARGS ?=

.PHONY: crossings
crossings:
	python3 scripts/crossings.py --jobs $(JOBS) $(CROSSING_ARGS)
