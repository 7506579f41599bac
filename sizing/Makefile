JOBS ?= 2

.PHONY: all segment halved cell storage mismatch review column periphery footer clean

all:
	cd .. && python3 sizing/run.py all --jobs $(JOBS)

segment halved cell storage mismatch review column periphery footer:
	cd .. && python3 sizing/run.py $@ --jobs $(JOBS)

clean:
	rm -rf ../build/sizing
