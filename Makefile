# make library: the main job; make check: the tests, the fixed sample and signoff
SHELL := /bin/bash
TCLSH ?= tclsh
JOBS ?= 0

.PHONY: setup library check tests sample signoff pending

setup:
	bash scripts/setup.sh

library: setup
	./bin/chillvt devices -jobs $(JOBS)
	./bin/chillvt library -jobs $(JOBS)

check: setup
	bash scripts/check.sh
