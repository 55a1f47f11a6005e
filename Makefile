# make library: the main job; make check: the tests, the fixed sample and signoff
SHELL := /bin/bash
TCLSH ?= tclsh
JOBS ?=
JOBS_OPTION := $(if $(JOBS),-jobs $(JOBS))

.PHONY: setup library check tests sample signoff pending

setup:
	bash scripts/setup.sh

library: setup
	./bin/chillvt devices $(JOBS_OPTION)
	./bin/chillvt library $(JOBS_OPTION)
	./bin/chillvt check_pins $(JOBS_OPTION) library
	./bin/chillvt check_three_state $(JOBS_OPTION) built
	./bin/chillvt check_path $(JOBS_OPTION) built
	./bin/chillvt check_synth $(JOBS_OPTION) built
	./bin/chillvt disable_study $(JOBS_OPTION) build/reports/disable_study.md

check: setup
	bash scripts/check.sh
