# Post scripts of the benches (tools/*.py): their Python packages and their tests.
#   make py-deps    install the pinned packages of requirements.txt
#   make test-py    pytest on the raw-file reader, margin.py and timing.py (about 5 s)
.PHONY: py-deps test-py
py-deps:
	python3 -m pip install -q -r requirements.txt

test-py:
	python3 -m pytest tests/test_rawfile.py tests/test_margin.py tests/test_timing.py
