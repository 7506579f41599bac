from . import bit, compare, precharge, sldriver, store, tap, tile

GENERATORS = {module.NAME: module for module in (store, compare, bit, tap, tile, precharge, sldriver)}
