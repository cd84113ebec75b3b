PYTHON ?= python3.11
VENV := .venv
BIN := $(VENV)/bin

.PHONY: run test signoff

$(BIN)/quill-derate: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --no-cache-dir --quiet --disable-pip-version-check -e '.[test]'
	touch $@

run: $(BIN)/quill-derate
	$(BIN)/quill-derate run --set ci

test: $(BIN)/quill-derate
	$(BIN)/python -m pytest -q -p no:cacheprovider

signoff:
	signoff run signoff/fresh.toml
	signoff run signoff/vectors.toml
	signoff run signoff/aged.toml
