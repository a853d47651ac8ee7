.PHONY: model-loop-test
model-loop-test:
	python3 -m unittest discover -s tests/model_loop -p 'test_*.py' -v
