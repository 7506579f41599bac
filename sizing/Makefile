JOBS ?= 2

.PHONY: all ci segment halved cell storage mismatch review column periphery footer clean

all:
	cd .. && python3 sizing/run.py all --jobs $(JOBS)

ci:
	cd .. && python3 sizing/run.py ci --jobs $(JOBS)

segment halved cell storage mismatch review column periphery footer:
	cd .. && python3 sizing/run.py $@ --jobs $(JOBS)

clean:
	rm -rf ../build/sizing
