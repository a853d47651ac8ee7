.PHONY: noise-test
noise-test:
	python3 -m unittest discover -s tests/noise -p 'test_*.py' -v
