.PHONY: packaged-test
packaged-test:
	python3 -m unittest discover -s tests/packaged -p 'test_*.py' -v
