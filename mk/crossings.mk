# Block benches at the crossing corners, run by hand outside CI

.PHONY: crossings

crossings: venv
	$(PY) benches/crossings.py
