CONFIG := signoff/clover_vco.toml

.PHONY: setup tables vco test signoff plots clean

setup:
	python3 -m pip install --no-cache-dir -q -r requirements.txt

tables:
	python3 scripts/tables.py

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
