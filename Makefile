.PHONY: tables sizes test

tables:
	python3 -m sizing.tables

sizes: tables
	python3 -m sizing.size_cell

test:
	python3 -m pytest -q tests
