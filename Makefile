PYTHON ?= python3.11
VENV := .venv
BIN := $(VENV)/bin

.PHONY: run test signoff

# no bytecode at install, which is half of pip's time: the first import compiles what is used and
# keeps it, so an environment that forbids writing bytecode would compile it again in every process
unexport PYTHONDONTWRITEBYTECODE

$(BIN)/quill-derate: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --no-cache-dir --no-compile --quiet --disable-pip-version-check -e '.[test]'
	touch $@

run: $(BIN)/quill-derate
	$(BIN)/quill-derate run --set ci --review-points signoff/pending

test: $(BIN)/quill-derate
	$(BIN)/python -m pytest -q -p no:cacheprovider -n 2

signoff:
	signoff run signoff/fresh.toml
	signoff run signoff/vectors.toml
	signoff run signoff/aged.toml
