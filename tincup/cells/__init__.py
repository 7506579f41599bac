from . import bit, compare, store, tap

GENERATORS = {module.NAME: module for module in (store, compare, bit, tap)}
