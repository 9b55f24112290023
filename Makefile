PYTHON ?= python3
CONFIG := signoff/csdac8.toml
STAMP := build/.installed$(subst /,_,$(PYTHON))

.PHONY: all install design startpoint netlists layouts benches signoff test lock pending clean

all: signoff

$(STAMP): pyproject.toml
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e '.[test]'
	@mkdir -p build && touch $@

install: $(STAMP)

# start point rebuilt into build/ and compared with the committed one by signoff
design: $(STAMP)
	$(PYTHON) -m pacsink.startpoint --out build/design/csdac8.toml

# rewrites the committed design point
startpoint: $(STAMP)
	$(PYTHON) -m pacsink.startpoint --out design/csdac8.toml

netlists: $(STAMP)
	$(PYTHON) -m pacsink.netlist

layouts: $(STAMP)
	$(PYTHON) -m pacsink.layout

benches: $(STAMP)
	$(PYTHON) -m pacsink.benches

signoff: design netlists layouts benches
	signoff run $(CONFIG)

test: $(STAMP)
	$(PYTHON) -m pytest -q

# copy of the locked specification
lock:
	rsync -rl --exclude pending ../shared/lock/ .

pending:
	@cat signoff/pending

clean:
	rm -rf build
