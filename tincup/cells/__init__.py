from . import bit, compare, footer, guard, precharge, ringtile, sldriver, store, tap, tile

GENERATORS = {module.NAME: module for module in (store, compare, bit, tap, tile, precharge, sldriver, footer, guard,
                                                 ringtile)}
