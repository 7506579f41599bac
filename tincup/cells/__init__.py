from . import bit, compare, store, tap, tile

GENERATORS = {module.NAME: module for module in (store, compare, bit, tap, tile)}
