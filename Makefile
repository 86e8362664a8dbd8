VENV := .venv
PYTHON := $(VENV)/bin/python
RUN := PYTHONPATH=$(CURDIR) $(PYTHON)
KITS := sg13g2 sky130
CELLS := sqr

LAYOUTS := $(foreach kit,$(KITS),$(foreach cell,$(CELLS),build/$(kit)/$(cell).gds))

.PHONY: all layouts pictures test guard-ring clean

all: layouts

$(VENV)/ready: pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --upgrade pip
	$(PYTHON) -m pip install -q -e '.[test]'
	touch $@

layouts: $(LAYOUTS)

build/%.gds: $(VENV)/ready $(filter-out holquad/picture.py,$(wildcard holquad/*.py holquad/*/*.py)) descriptions/*.toml sizes/*.toml
	$(RUN) -m holquad build descriptions/$(notdir $*).toml --kit $(patsubst %/,%,$(dir $*)) \
	    --sizes sizes/$(patsubst %/,%,$(dir $*)).toml --out $@

# needs PDK_ROOT for the kit's layer properties
pictures: $(foreach kit,$(KITS),$(foreach cell,$(CELLS),build/$(kit)/$(cell).png))

build/%.png: build/%.gds holquad/picture.py $(wildcard holquad/kits/*.py)
	$(RUN) -m holquad.picture $< --kit $(patsubst %/,%,$(dir $*)) --cell $(notdir $*) --out $@

# the rule writes to a file rather than a pipe to keep its exit status, and
# expect_results.py fails the target when a listed group printed no result
guard-ring: layouts
	$(foreach kit,$(KITS),$(foreach cell,$(CELLS),{ $(RUN) rules/guard_ring.py --kit $(kit) \
	    --gds build/$(kit)/$(cell).gds --schematic schematics/$(kit)/$(cell).spice \
	    --cell $(cell) --config rules/guard_ring.toml > build/$(kit)/$(cell).guard_ring.txt; \
	    status=$$?; cat build/$(kit)/$(cell).guard_ring.txt; test $$status -eq 0; } && \
	    $(RUN) rules/expect_results.py --config rules/guard_ring.toml --cell $(cell) \
	    --results build/$(kit)/$(cell).guard_ring.txt &&)) true

test: all
	$(RUN) -m pytest -q

clean:
	rm -rf build
