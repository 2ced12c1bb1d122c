# the shortcuts that make canvey size fast, each against the long way: the same number
# to the last bit, on the full tables of build/tables

import random

import pytest

from canvey import bias, cell, params, predict, tables

CASES = [("nmos", "tt", 27.0), ("pmos", "ss", -40.0), ("nmos", "ff", 125.0)]
LENGTHS = [0.13e-6, 0.25e-6, 0.5e-6, 0.7e-6, 1e-6, 3.3e-6, 5e-6, 0.13e-6 * (1 - 1e-12), 5e-6 * (1 + 1e-12)]


def voltages(rng, top):
    # inside cells, on grid lines, at both ends and just past them within the grid's tolerance
    return [rng.uniform(0, top), 0.025 * rng.randrange(54) if top > 1 else 0.2 * rng.randrange(4), 0.0, top,
            -1e-12, top + 1e-12, 0.3 + 1e-15]


@pytest.mark.parametrize("type_, corner, temp", CASES)
def test_point_lookup_is_table_at_to_the_last_bit(type_, corner, temp):
    table = tables.load(type_, corner, temp)
    lookup = predict.Lookup(table)
    rng = random.Random(f"{type_} {corner} {temp}")
    points = [(rng.choice(LENGTHS), rng.choice(voltages(rng, 1.325)), rng.choice(voltages(rng, 1.325)),
               rng.choice(voltages(rng, 0.6))) for _ in range(3000)]
    for name in tables.FIELDS + tables.DERIVED:
        missed = [point for point in points if lookup.at(name, *point) != table.at(name, *point)]
        assert not missed, (name, missed[:3])


@pytest.mark.parametrize("type_, corner, temp", CASES)
def test_lookup_along_vgs_is_table_at_to_the_last_bit(type_, corner, temp):
    table = tables.load(type_, corner, temp)
    lookup = predict.Lookup(table)
    rng = random.Random(f"{type_} {corner} {temp} vgs")
    for _ in range(300):
        l, vds, vsb = rng.choice(LENGTHS), rng.choice(voltages(rng, 1.325)), rng.choice(voltages(rng, 0.6))
        for name in ("id_w", "gm_id", "ig_w"):
            at_vgs = lookup.along_vgs(name, l, vds, vsb)
            for vgs in voltages(rng, 1.325) * 2:
                assert at_vgs(vgs) == table.at(name, l, vgs, vds, vsb), (name, l, vgs, vds, vsb)


def test_lookup_outside_the_grid_raises_as_table_at():
    table = tables.load("nmos", "tt", 27.0)
    lookup = predict.Lookup(table)
    for point in [(0.12e-6, 0.5, 0.5, 0.0), (1e-6, 1.4, 0.5, 0.0), (1e-6, 0.5, float("nan"), 0.0),
                  (1e-6, 0.5, 0.5, -0.01)]:
        with pytest.raises(tables.TableError) as expected:
            table.at("id_w", *point)
        with pytest.raises(tables.TableError, match=str(expected.value).replace("(", r"\(").replace(")", r"\)")):
            lookup.at("id_w", *point)
    assert lookup.along_vgs("id_w", 0.12e-6, 0.5, 0.0) is None


def test_kit_current_along_vgs_is_kit_current():
    kit = predict.Kit("ss", -40.0)
    kit.narrow = {("nmos", 0.29e-6, 0.5e-6): 1.37}
    rng = random.Random(7)
    for _ in range(300):
        args = (rng.choice(["nmos", "pmos"]), rng.choice([0.29e-6, 2e-6]), rng.choice([0.5e-6, 2e-6, 10e-6]),
                rng.choice([1, 4]), rng.choice([0.0, -0.1, rng.uniform(0, 1.4)]), rng.choice([0.0, 0.3, 0.7]))
        along = kit.current_along_vgs(*args)
        for vgs in [rng.uniform(-0.1, 1.4), 0.0, 1e-4, 1.325, 2.0]:
            assert along(vgs) == kit.current(*args[:4], vgs, *args[4:]), (args, vgs)


def test_predict_points_in_workers_is_predict_point_one_by_one():
    p = params.read()
    points = [("tt", 27.0, 1.08), ("ss_rhi", -40.0, 1.32), ("ff_rlo", 125.0, 1.2)]
    together = cell.predict_points(points, p=p)
    for point, got in zip(points, together):
        assert got == cell.predict_point(*point, p=p)


def square_or_stop(items, stop):
    for item in items:
        if item == stop:
            raise ValueError(f"stopped at {item}")
        yield item * item


@pytest.mark.parametrize("count", [1, 7, 45])
def test_workers_yield_in_order(count):
    assert list(predict.in_workers(square_or_stop, list(range(count)), None)) == [k * k for k in range(count)]


def test_workers_raise_after_the_results_before_the_error():
    got = []
    with pytest.raises(ValueError, match="stopped at 13"):
        for result in predict.in_workers(square_or_stop, list(range(30)), 13):
            got.append(result)
    assert got == [k * k for k in range(13)]


def test_on_state_reads_no_device_but_those_it_is_kept_by():
    # a narrow factor on every other device of the cell leaves the on-state as it was, so
    # the second pass of a point may take the first pass's; a device read by the on-state
    # and missing from bias.ON_STATE_DEVICES fails here
    p = params.read()
    kit = predict.Kit("tt", 27.0)
    r_bias = predict.rppd_ohms("typ", 27.0, p["w_rb"], p["l_rb"])
    kept = {(type_, p[w], p[l]) for type_, w, l in bias.ON_STATE_DEVICES}
    kit.narrow = {}
    plain = bias._on_state(kit, p, 1.2, r_bias)
    kit.narrow = {(device.type, device.w, device.l): 1.5 for device in predict.devices(p)
                  if (device.type, device.w, device.l) not in kept}
    assert bias._on_state(kit, p, 1.2, r_bias) == plain
    kit.narrow = {key: 1.5 for key in kept}
    assert bias._on_state(kit, p, 1.2, r_bias) != plain
