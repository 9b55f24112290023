CONFIG := signoff/csdac8.toml

# PYTHON ENVIRONMENT
# Every target runs in a virtual environment of its own under build/, made from the first
# interpreter that fits requires-python, so nothing is installed into the system's Python.
# PYTHON=... on the command line picks the base interpreter instead. pip runs `rustc --version`
# for its user agent, and rustup's proxy then writes its settings to RUSTUP_HOME, so that and
# every temporary file of the install are kept in build/.
ifeq ($(origin PYTHON),command line)
VENV := build/venv$(subst /,_,$(PYTHON))
else
VENV := build/venv
endif
PY := $(VENV)/bin/python
STAMP := $(VENV)/.installed
base_found = $(shell sh tools/find-python pyproject.toml $(if $(filter command line,$(origin PYTHON)),$(PYTHON)))
base_python = $(if $(filter /%,$(firstword $(base_found))),$(base_found),$(error $(base_found)))
export PIP_CACHE_DIR := $(CURDIR)/build/pip-cache
export PIP_DISABLE_PIP_VERSION_CHECK := 1

.PHONY: all install design startpoint size size-record loop-report quiescent-table netlists layouts benches signoff test lock pending clean

all: signoff

$(STAMP): pyproject.toml tools/find-python
	@mkdir -p build/tmp
	test -x $(PY) || TMPDIR=$(CURDIR)/build/tmp RUSTUP_HOME=$(CURDIR)/build/rustup $(base_python) -m venv $(VENV)
	TMPDIR=$(CURDIR)/build/tmp RUSTUP_HOME=$(CURDIR)/build/rustup $(PY) -m pip install --quiet -e '.[test]'
	@touch $@

install: $(STAMP)

# start point rebuilt into build/ and compared with the committed one by signoff
design: $(STAMP)
	$(PY) -m pacsink.startpoint --out build/design/startpoint.toml

# rewrites the committed design point
startpoint: $(STAMP)
	$(PY) -m pacsink.startpoint --out design/startpoint.toml

# searches the unit cell and its vbias line, then the Vbias generator; each stage writes design/csdac8.toml
# only when every row is met, and otherwise its least infeasible point to runs/, exiting with status 1
size: $(STAMP)
	$(PY) -m pacsink.size --report runs/size.md --infeasible-out runs/size/least_infeasible.toml
	$(PY) -m pacsink.vbias_size --report runs/vbias_size.md --infeasible-out runs/vbias_size/least_infeasible.toml

# the committed design point evaluated again from its search variables, for signoff's rebuilt check
size-record: $(STAMP)
	$(PY) -m pacsink.size --values design/csdac8.toml --out build/design/csdac8.toml \
		--infeasible-out build/size/record_infeasible.toml --build build/size/record
	$(PY) -m pacsink.vbias_size --values design/csdac8.toml --cell build/design/csdac8.toml \
		--out build/design/csdac8.toml --infeasible-out build/vbias_size/record_infeasible.toml \
		--build build/vbias_size/record

# phase margins of the committed Vbias generator at every setting and condition, no search
loop-report: $(STAMP)
	$(PY) -m pacsink.vbias_size --loop-report runs/vbias_loop.md

# the generator's AVDD current branch by branch at setting 7, 3.63 V and ff_cold, -40 and 125 C
quiescent-table: $(STAMP)
	$(PY) -m pacsink.quiescent --out runs/vbias_quiescent.md

netlists: $(STAMP)
	$(PY) -m pacsink.netlist

layouts: $(STAMP)
	$(PY) -m pacsink.layout

benches: $(STAMP)
	$(PY) -m pacsink.benches
	$(PY) -m pacsink.vbias_benches

signoff: design size-record netlists layouts benches
	signoff run $(CONFIG)

test: $(STAMP)
	$(PY) -m pytest -q

# copy of the locked specification
lock:
	rsync -rl --exclude pending ../shared/lock/ .

pending:
	@cat signoff/pending

clean:
	rm -rf build
