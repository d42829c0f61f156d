# the datasheet's plots from the last sign-off run
plots:
	python3 doc/plots.py --run build/signoff/urbisk --out build/plots
