from sizing import common
from sizing.common import (AGREEMENT, BITS, COMPARE_WIDTH, CORNERS, DELAY_WINDOW_NS, ENERGY_CORNER, Job,
                           MeasurementError, PERIPHERY, TILE_BITS, Tile, WORDS, agreement, column_netlist,
                           delay_pattern, energy_pattern, key_bits, require, run_all, stored_params, um, worse_key,
                           worst, write_results)

COLUMN_DELAY_CORNERS = ["ss_cold", "sf_cold", "tt"]
COLUMN_HALVED_CORNERS = ["ss_cold", "sf_cold"]
COLUMN_KICK_CORNERS = ["ff_cold", "sf_cold", "fs_hot"]
ENERGY_KEYS = ["111111", "000000", "101010", "010101"]  # bit 5 first
# Compare devices of each attempt, unhalved and halved, as (total width in um, fingers)
HALVED_ATTEMPTS = {
    "w0.15": ((0.15, 1), (0.075, 1)),
    "w0.30": ((0.30, 1), (0.15, 1)),
    "ng2": ((0.30, 2), (0.15, 1)),
}


def halved_attempts(drawn, short):
    """Every halving attempt, or in the short form only the one at the drawn size."""
    return {name: pair for name, pair in HALVED_ATTEMPTS.items() if not short or pair[0] == drawn}


def column_job(name, deck, corner, netlist, keys, stored):
    params = {**{key: um(value) for key, value in PERIPHERY.items()},
              **{f"k{bit}": keys[bit] for bit in BITS}, **stored_params(stored)}
    return Job(name, deck, corner, params, includes=[netlist, common.SIZING / "column_tile.spice"])


def kick_pattern(sense):
    """Word 0 misses in every bit. Word 1 holds X in bit 0, where the rising line couples to a '0'."""
    keys = [sense] * len(BITS)
    missing = [1 - sense] * len(BITS)
    return keys, [missing, ["X", *missing[1:]]]


def size_tag(size):
    width, fingers = size
    return f"w{width:.3f}" + (f"ng{fingers}" if fingers > 1 else "")


def agrees(simulated, hand, limit=AGREEMENT):
    return abs(agreement(simulated, hand) - 1) <= limit


def study_column(args):
    netlist, standin = column_netlist()
    tile = Tile(netlist.read_text())
    folder = common.BUILD / "column"
    folder.mkdir(parents=True, exist_ok=True)
    if standin:
        print(f"the extracted tile is not there, so the column is the stand-in {netlist.relative_to(common.ROOT)}")

    # NETLIST COPIES
    # The wire capacitors stay as extracted, so only the compare devices change.
    drawn = tile.compare_size()
    if drawn != (COMPARE_WIDTH, 1):
        raise MeasurementError(f"the tile's compare devices are {drawn}, not the chosen {COMPARE_WIDTH} um")
    attempts = halved_attempts(drawn, args.short)
    copies = {drawn: netlist}
    for size in {size for pair in attempts.values() for size in pair} - {drawn}:
        copies[size] = folder / f"tincup_tile.{size_tag(size)}.spice"
        copies[size].write_text(tile.text(compare=size))
    devices_only = folder / "tincup_tile.devices.spice"
    devices_only.write_text(tile.text(capacitors=False))

    # RUNS
    jobs = []
    for size, path in copies.items():
        corners = COLUMN_DELAY_CORNERS if size == drawn else COLUMN_HALVED_CORNERS
        for corner in corners:
            for sense in (0, 1):
                jobs.append(column_job(f"column_delay_{size_tag(size)}_{corner}_key{sense}", "column_delay.spice",
                                       corner, path, *delay_pattern(sense)))
    for key in ENERGY_KEYS:
        jobs.append(column_job(f"column_energy_{key}", "column_energy.spice", ENERGY_CORNER, netlist,
                               *energy_pattern(key)))
        jobs.append(column_job(f"column_charge_{key}", "column_charge.spice", ENERGY_CORNER, devices_only,
                               *energy_pattern(key)))
    for corner in COLUMN_KICK_CORNERS:
        for sense in (0, 1):
            jobs.append(column_job(f"column_kick_{corner}_key{sense}", "column_kick.spice", corner, netlist,
                                   *kick_pattern(sense)))
    done = run_all(jobs, args.jobs)
    runs = {job.name: job for job in done}

    rows = [("column.standin", float(standin)),
            ("column.ml_wire_ff_per_bit", sum(tile.wire(f"ML{word}") for word in WORDS) * 1e15 / TILE_BITS)]
    rows += [(f"column.{line.lower()}_wire_ff", tile.wire(line) * 1e15)
             for bit in BITS for line in (f"SL{bit}", f"SLB{bit}")]

    # ONE-BIT-MISS DELAY
    def delay(size, corner):
        stem = f"column_delay_{size_tag(size)}_{corner}"
        for sense in (0, 1):
            run = runs[f"{stem}_key{sense}"]
            require(run, "column.false_misses", 0)
            if run.get("column.delay_ns") >= DELAY_WINDOW_NS:
                raise MeasurementError(f"{run.name}: no miss within the {DELAY_WINDOW_NS} ns window")
        energy = max(runs[f"{stem}_key{sense}"].get("column.ml_energy_fj_per_bit") for sense in (0, 1))
        return worse_key(done, stem, key="column.delay_ns"), energy

    print(f"{'corner':>8} {'key 0 ns':>9} {'key 1 ns':>9} {'delay ns':>9} {'E_ML fJ':>8}")
    for corner in COLUMN_DELAY_CORNERS:
        stem = f"column_delay_{size_tag(drawn)}_{corner}"
        senses = [runs[f"{stem}_key{sense}"].get("column.delay_ns") for sense in (0, 1)]
        worse, energy = delay(drawn, corner)
        rows += [(f"column.delay.{corner}.key0_ns", senses[0]), (f"column.delay.{corner}.key1_ns", senses[1]),
                 (f"column.delay.{corner}.delay_ns", worse),
                 (f"column.delay.{corner}.ml_energy_fj_per_bit", energy)]
        print(f"{corner:>8} {senses[0]:9.3f} {senses[1]:9.3f} {worse:9.3f} {energy:8.3f}")

    # SEARCH ENERGY AND HAND FIGURE
    vdd = CORNERS[ENERGY_CORNER][1]
    failures = []
    totals = {}
    print(f"{'key':>7} {'window':>7} {'ML':>6} {'SL':>6} {'sense':>6} {'PREB':>6} {'cells':>6} {'total':>6}"
          f" {'hand ML':>8} {'hand SL':>8} {'ML/hand':>8} {'SL/hand':>8}")
    for key in ENERGY_KEYS:
        energy, charge = runs[f"column_energy_{key}"], runs[f"column_charge_{key}"]
        keys = key_bits(key)
        rising = [f"SL{bit}" if keys[bit] else f"SLB{bit}" for bit in BITS]
        c_ml = [tile.wire(f"ML{word}") + charge.get(f"column.cap.ml{word}_ff") * 1e-15 for word in WORDS]
        c_sl = [tile.wire(line) + charge.get(f"column.cap.{line.lower()}_ff") * 1e-15 for line in rising]
        hand_ml = sum(c_ml) * vdd**2 * 1e15 / TILE_BITS
        hand_sl = sum(c_sl) * vdd**2 * 1e15 / TILE_BITS
        prefix = f"column.energy.key{key}"
        rows += [(f"{prefix}.rising_coupling_ff", tile.coupling(rising) * 1e15),
                 (f"{prefix}.c_ml_ff_per_bit", sum(c_ml) * 1e15 / TILE_BITS),
                 (f"{prefix}.c_sl_ff_per_line", sum(c_sl) * 1e15 / len(rising)),
                 (f"{prefix}.hand_ml_fj_per_bit", hand_ml), (f"{prefix}.hand_sl_fj_per_bit", hand_sl)]
        for cycle, window in ((2, "second"), (1, "one")):
            require(energy, f"column.cycle{cycle}.missed_words", len(WORDS))
            terms = {term: energy.get(f"column.cycle{cycle}.{term}_fj_per_bit")
                     for term in ("ml", "sl", "sense", "preb", "cells", "bitlines", "total")}
            ratios = {"ml": agreement(terms["ml"], hand_ml), "sl": agreement(terms["sl"], hand_sl),
                      "ml_sl": agreement(terms["ml"] + terms["sl"], hand_ml + hand_sl)}
            tag = f"{prefix}.{'' if cycle == 2 else 'one_cycle.'}"
            rows += [(f"{tag}{term}_fj_per_bit", value) for term, value in terms.items()]
            rows += [(f"{tag}ratio_{term}", value) for term, value in ratios.items()]
            print(f"{key:>7} {window:>7} " + " ".join(f"{terms[term]:6.3f}" for term in
                                                      ("ml", "sl", "sense", "preb", "cells", "total"))
                  + f" {hand_ml:8.3f} {hand_sl:8.3f} {ratios['ml']:8.3f} {ratios['sl']:8.3f}")
            if cycle == 2:
                totals[key] = terms["total"]
                failures += [f"key {key}: {term} is {ratio:.3f} of the hand figure"
                             for term, ratio in ratios.items() if abs(ratio - 1) > AGREEMENT]
            elif agrees(terms["ml"], hand_ml):
                failures.append(f"key {key}: the one-cycle window passes the ML cross-check ({ratios['ml']:.3f})")
    key, total = worst(totals)
    rows += [("column.energy.worst_key", float(int(key, 2))), ("column.energy.fj_per_bit", total)]
    print(f"worst key {key}: {total:.3f} fJ per bit")

    # STORAGE-NODE KICK
    print(f"{'corner':>8} {'word':>5} {'VGND mV':>8} {'above VSS':>10} {'above VGND':>11}")
    for corner in COLUMN_KICK_CORNERS:
        senses = [runs[f"column_kick_{corner}_key{sense}"] for sense in (0, 1)]
        for run in senses:
            require(run, "column.kick.missed_words", len(WORDS))
        for word in WORDS:
            figures = {name: max(run.get(f"column.kick.word{word}.{name}") for run in senses)
                       for name in ("vgnd_mv", "above_vss_mv", "above_vgnd_mv")}
            rows += [(f"column.kick.{corner}.word{word}.{name}", value) for name, value in figures.items()]
            print(f"{corner:>8} {word:5d} {figures['vgnd_mv']:8.1f} {figures['above_vss_mv']:10.1f}"
                  f" {figures['above_vgnd_mv']:11.1f}")

    # HALVED COMPARE DEVICES
    print(f"{'attempt':>8} {'corner':>8} {'unhalved':>9} {'halved':>7} {'delay ns':>9} {'halved ns':>10}"
          f" {'change %':>9} {'E_ML fJ':>8} {'halved fJ':>10}")
    for attempt, (unhalved, halved) in attempts.items():
        for corner in COLUMN_HALVED_CORNERS:
            (clean, clean_energy), (slow, slow_energy) = delay(unhalved, corner), delay(halved, corner)
            change = 100 * (slow / clean - 1)
            prefix = f"column.halved.{attempt}.{corner}"
            rows += [(f"{prefix}.unhalved_delay_ns", clean), (f"{prefix}.halved_delay_ns", slow),
                     (f"{prefix}.change_pct", change),
                     (f"{prefix}.unhalved_ml_energy_fj_per_bit", clean_energy),
                     (f"{prefix}.halved_ml_energy_fj_per_bit", slow_energy)]
            print(f"{attempt:>8} {corner:>8} {size_tag(unhalved):>9} {size_tag(halved):>7} {clean:9.3f}"
                  f" {slow:10.3f} {change:9.1f} {clean_energy:8.3f} {slow_energy:10.3f}")

    rows.append(("column.lost_states", sum(job.get("column.lost_states") for job in done)))
    if failures:
        raise MeasurementError("; ".join(failures))
    write_results("column", rows)
