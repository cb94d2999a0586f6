"""Result page tests"""

import csv

import pytest

from wearpath import ageing, pages, sensitivity

CORNER = "tt_025C_1v80"
FLAVOUR = "hvt"
RUN = "a made-up build in pytest's tmp_path"
CELL = "sky130_fd_sc_hd__nand2_1"
OTHER = "sky130_fd_sc_hd__inv_1"

# Give the axes of the made-up sensitivity tables
SLEWS = (0.01, 0.04, 0.16, 0.64)
LOADS = (0.0005, 0.002, 0.008, 0.032)


def write_csv(path, columns, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(columns)
        writer.writerows(rows)
    return path


def derate(cell, arc, when, table, slew, load, change_ps, change_pct):
    """Make one derate row, its fresh value following from the change in ps and in %."""
    fresh = change_ps / 10.0 / abs(change_pct)
    return [cell, arc, when, table, slew, load, fresh, fresh + change_ps / 1000.0, change_ps, change_pct]


def write_derates(build, rows_by_age, columns=ageing.DERATE_COLUMNS):
    for age, rows in rows_by_age.items():
        write_csv(build / "lib" / age / CORNER / f"derates_{FLAVOUR}.csv", columns, rows)


def plain_derates():
    """Give every age one arc with two points, all values different."""
    return {
        "nbti": [derate(CELL, "A-Y", "", "cell_rise", 0.01, 0.001, 4.5, 1.25),
                 derate(CELL, "A-Y", "", "cell_fall", 0.01, 0.001, 2.75, 0.625)],
        "pbti": [derate(CELL, "A-Y", "", "cell_rise", 0.01, 0.001, 3.5, 1.75),
                 derate(CELL, "A-Y", "", "cell_fall", 0.01, 0.001, 1.125, 0.375)],
        "bti": [derate(CELL, "A-Y", "", "cell_rise", 0.01, 0.001, 8.25, 2.875),
                derate(CELL, "A-Y", "", "cell_fall", 0.01, 0.001, 3.875, 1.375)],
    }


def middle_alpha(number, i, k):
    return 0.001 * (1 + 100 * number + 10 * i + k)


def sensitivity_rows(arc_states, slews, loads):
    """Make alpha and beta rows, every value different, in reverse order so that the reader must sort the axes."""
    rows = []
    for number, (pin, when, table) in enumerate(arc_states):
        for i, slew in enumerate(slews):
            for k, load in enumerate(loads):
                alpha = middle_alpha(number, i, k)
                rows.append([pin, "Y", "combinational", when, table, slew, load, 0.05 + alpha, alpha, -2.0 * alpha - 0.0005])
    return rows[::-1]


def write_sensitivity(build, rows_by_cell, columns=pages.SENSITIVITY_COLUMNS):
    folder = build / "sensitivity" / CORNER / FLAVOUR
    for cell, rows in rows_by_cell.items():
        write_csv(folder / f"{cell}.csv", columns, rows)


# Give each pair's NMOS and PMOS shift in mV, the ages' made up
SHIFTS_MV = {
    "n50p50": (50, 50), "n10p50": (10, 50), "n50p10": (50, 10), "nbti": (0, 40), "pbti": (13.33, 0), "bti": (13.33, 40),
}


def comparison(cell, arc, pair, simulated, error, shifts=None):
    """Make one check row, with the bound and the result the check gives."""
    allowed = sensitivity.allowed(simulated)
    result = "pass" if abs(error) <= allowed else "miss"
    dvn, dvp = shifts or SHIFTS_MV[pair]
    return [cell, arc, "B", "cell_fall", 0.02, 0.003, dvn, dvp, pair, 0.085, simulated, simulated + error, error,
            allowed, result]


def arc_checks(cell, arc, **changed):
    """Make one row per pair for an arc, each a pass of 0.25 ps on 20 ps unless given as (simulated, error)."""
    return [comparison(cell, arc, pair, *changed.get(pair, (20.0, 0.25))) for pair in SHIFTS_MV]


def write_checks(build, rows, columns=sensitivity.COLUMNS):
    return write_csv(check_file(build), columns, rows)


def check_file(build):
    return build / "sensitivity" / CORNER / FLAVOUR / "check" / "comparisons.csv"


def plain_sensitivity(build):
    """Write one cell's tables and the comparisons of two arcs that pass."""
    states = [("A", "B", "cell_rise"), ("A", "B", "cell_fall")]
    write_sensitivity(build, {CELL: sensitivity_rows(states, SLEWS[:3], LOADS[:3])})
    write_checks(build, arc_checks(CELL, "A-Y", n50p50=(40.0, 0.75)) + arc_checks(CELL, "B-Y", n10p50=(12.0, 1.25)))


def run_page(page, build, output, capsys):
    """Run one page's command and pass on what it printed to standard output."""
    code = pages.main([page, "--build", str(build), "--corner", CORNER, "--flavour", FLAVOUR, "--run", RUN,
                       "--output", str(output)])
    captured = capsys.readouterr()
    with capsys.disabled():
        print(captured.out, end="")
    return code, captured


def list_tables(text):
    """Split every list-table into rows of entries."""
    tables, rows = [], None
    for line in text.splitlines():
        if line == ".. list-table::":
            rows = []
            tables.append(rows)
        elif rows is not None and line.startswith("   * - "):
            rows.append([line[7:]])
        elif rows is not None and line.startswith("     - "):
            rows[-1].append(line[7:])
        elif rows is not None and line and not line.startswith("   :"):
            rows = None
    return tables


@pytest.mark.parametrize("larger", ["first", "last"])
def test_derate_range_per_arc_and_age(tmp_path, larger):
    print(f"pick each arc's least and greatest derate with the larger value {larger}")
    high = derate(CELL, "A-Y", "B", "cell_rise", 0.01, 0.001, 5.125, 0.75)
    low = derate(CELL, "A-Y", "", "rise_transition", 0.04, 0.002, 1.375, 2.5)
    rows = plain_derates()
    rows["nbti"] = [high, low] if larger == "first" else [low, high]
    write_derates(tmp_path, rows)
    derates = pages.read_derates(tmp_path, CORNER, FLAVOUR)
    ranges = {(r["cell"], r["arc"], r["age"]): r for r in pages.derate_ranges(derates)}

    # Pick ps and percent apart, since they peak at different points
    nbti = ranges[(CELL, "A-Y", "nbti")]
    assert (nbti["least_ps"], nbti["greatest_ps"]) == (1.375, 5.125)
    assert (nbti["least_pct"], nbti["greatest_pct"]) == (0.75, 2.5)
    assert nbti["points"] == 2

    # Keep the other ages apart
    pbti = ranges[(CELL, "A-Y", "pbti")]
    assert (pbti["least_ps"], pbti["greatest_ps"]) == (1.125, 3.5)
    assert (pbti["least_pct"], pbti["greatest_pct"]) == (0.375, 1.75)
    assert [key[2] for key in ranges] == ["nbti", "pbti", "bti"]


@pytest.mark.parametrize("larger", ["first", "last"])
def test_most_negative_derate(tmp_path, larger):
    print(f"pick the most negative derate of a table with the larger value {larger}")
    deep = derate(CELL, "A-Y", "B", "cell_fall", 0.1, 0.002, -3.25, -1.625)
    shallow = derate(CELL, "A-Y", "B", "cell_fall", 0.5, 0.004, -1.5, -2.75)
    positive = derate(CELL, "A-Y", "B", "cell_fall", 0.9, 0.008, 0.875, 0.125)
    rows = plain_derates()
    rows["pbti"] = [deep, positive, shallow] if larger == "last" else [shallow, positive, deep]
    rows["bti"].append(derate(CELL, "A-Y", "B", "cell_fall", 0.1, 0.002, -0.625, -0.25))
    write_derates(tmp_path, rows)
    negative = pages.negative_derates(pages.read_derates(tmp_path, CORNER, FLAVOUR))

    # Count both points and take the deeper one in ps, with its own percent and point
    assert [(e["age"], e["count"]) for e in negative] == [("pbti", 2), ("bti", 1)]
    worst = negative[0]["worst"]
    assert (worst["change_ps"], worst["change_pct"], worst["slew_ns"], worst["load_pf"]) == (-3.25, -1.625, 0.1, 0.002)
    assert negative[1]["worst"]["change_ps"] == -0.625


def test_derate_page(tmp_path, capsys):
    print("write the derate page and check that it names the run and lists the grouped negative derates")
    rows = plain_derates()
    rows["bti"].append(derate(OTHER, "A-Y", "", "fall_transition", 0.16, 0.008, -2.375, -0.875))
    write_derates(tmp_path / "build", rows)
    output = tmp_path / "doc" / "derates.rst"
    code, captured = run_page("derates", tmp_path / "build", output, capsys)
    assert code == 0, captured.err
    text = output.read_text()
    assert f"The run: {RUN}" in text
    assert "This page is generated by ``python -m wearpath.pages derates" in text
    assert list(output.parent.iterdir()) == [output]

    # Check the tables' shape and the negative row
    ranges, negative = list_tables(text)[1:]
    assert all(len(row) == len(ranges[0]) for row in ranges) and len(ranges) == 1 + 4
    assert negative[1] == [OTHER, "A-Y", "none", "fall_transition", "bti", "1", "-2.375", "-0.88", "0.16", "0.008"]
    assert "The CSV of that age lists each point." in text

    # Say what a derate of a three-state output's table pairs
    assert "A derate of such a table pairs the fresh and aged values at the same external load" in text


def test_derate_page_without_negative(tmp_path, capsys):
    print("say so when no derate is negative")
    write_derates(tmp_path / "build", plain_derates())
    output = tmp_path / "derates.rst"
    code, captured = run_page("derates", tmp_path / "build", output, capsys)
    assert code == 0, captured.err
    assert "No derate is negative" in output.read_text()
    assert len(list_tables(output.read_text())) == 2


@pytest.mark.parametrize("lengths", [(3, 4), (4, 3)])
def test_middle_point(tmp_path, lengths):
    slew_count, load_count = lengths
    print(f"take the middle point of {slew_count} slews and {load_count} loads")
    states = [("A", "B", "cell_rise"), ("A", "!B", "cell_rise"), ("B", "A", "fall_transition")]
    rows = sensitivity_rows(states, SLEWS[:slew_count], LOADS[:load_count])
    write_sensitivity(tmp_path, {CELL: rows})
    found = pages.middle_values(pages.read_sensitivity(tmp_path / "sensitivity" / CORNER / FLAVOUR))

    # Index len // 2 of each axis, the upper middle of an even axis
    i, k = slew_count // 2, load_count // 2
    assert [(m["arc"], m["state"], m["table"]) for m in found] == [
        ("B-Y", "any", "fall_transition"), ("A-Y", "!B", "cell_rise"), ("A-Y", "B", "cell_rise")
    ]
    for m, number in zip(found, (2, 1, 0)):
        assert (m["slew_ns"], m["load_pf"]) == (SLEWS[i], LOADS[k])
        assert m["alpha"] == pytest.approx(middle_alpha(number, i, k))
        assert m["beta"] == pytest.approx(-2.0 * middle_alpha(number, i, k) - 0.0005)


@pytest.mark.parametrize(
    "value, text",
    [(0.112, "0.1120"), (-8e-05, "-0.00008000"), (0.099996, "0.1000"), (12.3456, "12.35"), (0.0, "0.000")],
)
def test_four_significant_digits(value, text):
    print(f"write {value!r} to four significant digits")
    assert pages.significant(value) == text


def test_pair_names():
    print("name the three 50 mV pairs and the three ages as the check's pairs")
    assert pages.PAIRS == ("n50p50", "n10p50", "n50p10", "nbti", "pbti", "bti")
    assert [name for name, *_ in sensitivity.conditions(
        {age: ageing.Shifts(*SHIFTS_MV[age]) for age in ageing.AGES})[1:]] == list(pages.PAIRS)


@pytest.mark.parametrize("larger", ["first", "last"])
def test_worst_check(tmp_path, larger):
    print(f"pick each arc's worst comparison at the 50 mV pairs with the larger share of the bound {larger}")
    # 3 ps on 100 ps is 0.6 of the 5 ps bound, 1.5 ps on 10 ps is 0.75 of the 2 ps floor
    big_error = comparison(CELL, "A-Y", "n50p50", 100.0, 3.0)
    big_share = comparison(CELL, "A-Y", "n10p50", 10.0, -1.5)
    rows = [row for row in arc_checks(CELL, "A-Y") if row[8] not in ("n50p50", "n10p50")]
    rows += [big_share, big_error] if larger == "first" else [big_error, big_share]
    rows += arc_checks(CELL, "B-Y", n50p10=(20.0, 3.25))
    write_checks(tmp_path, rows)
    worst = pages.worst_checks(pages.read_checks(check_file(tmp_path)))

    # Judge the 50 mV pairs as one group and each age apart
    judged = [e["groups"]["sensitivity"] for e in worst]
    assert [(j["comparisons"], j["misses"]) for j in judged] == [(3, 0), (3, 1)]
    assert [e["arc"] for e in worst] == ["A-Y", "B-Y"]
    assert [list(e["groups"]) for e in worst] == [["sensitivity", "nbti", "pbti", "bti"]] * 2
    first = worst[0]["groups"]["sensitivity"]["worst"]
    assert (first["error_ps"], first["simulated_ps"], first["pair"]) == (-1.5, 10.0, "n10p50")
    assert first["share"] == pytest.approx(0.75)
    assert worst[1]["groups"]["sensitivity"]["worst"]["share"] == pytest.approx(1.625)
    assert worst[1]["groups"]["bti"]["worst"]["share"] == pytest.approx(0.125)


def test_sensitivity_page(tmp_path, capsys):
    print("write the sensitivity page and check that it names the run, the bound and the ages' shifts")
    plain_sensitivity(tmp_path / "build")
    output = tmp_path / "doc" / "sensitivity.rst"
    code, captured = run_page("sensitivity", tmp_path / "build", output, capsys)
    assert code == 0, captured.err
    text = output.read_text()
    assert f"The run: {RUN}" in text
    assert "This page is generated by ``python -m wearpath.pages sensitivity" in text
    assert "5 % of the simulated change or 2 ps, whichever is larger" in text
    assert list(output.parent.iterdir()) == [output]

    # Count both arcs as met, with no table of misses
    assert "Of 2 arcs, 2 meet the joint-shift acceptance." in text
    assert "No arc misses it, so the sensitivity tables leave out no arc." in text

    # Check alpha and beta to four digits
    middle, ages = list_tables(text)
    assert middle[1] == [CELL, "A-Y", "0.04", "0.002", "any", "cell_rise", "0.01200", "-0.02450"]
    assert middle[2] == [CELL, "A-Y", "0.04", "0.002", "any", "cell_fall", "0.1120", "-0.2245"]

    # Check the ages' shifts and shares, 0.25 ps of the 2 ps floor
    assert ("For nbti it shifts every NMOS by 0 mV and every PMOS by 40 mV, for pbti by 13.33 mV and 0 mV, and for "
            "bti by 13.33 mV and 40 mV.") in text
    assert ages[1] == [CELL, "A-Y", "12.5", "12.5", "12.5"]
    assert "every cell stands in every aged library" in text


@pytest.mark.parametrize("miss", ["first", "last"])
def test_acceptance_count(tmp_path, capsys, miss):
    print(f"count one arc of two as meeting the joint-shift acceptance with the miss {miss}")
    build = tmp_path / "build"
    plain_sensitivity(build)
    missed = arc_checks(CELL, "A-Y", n50p10=(20.0, 3.25))
    met = arc_checks(CELL, "B-Y", n10p50=(12.0, 1.25))
    write_checks(build, missed + met if miss == "first" else met + missed)
    output = tmp_path / "sensitivity.rst"
    code, captured = run_page("sensitivity", build, output, capsys)
    assert code == 0, captured.err
    text = output.read_text()

    # Count the miss as not met, and name it alone
    assert "Of 2 arcs, 1 meets the joint-shift acceptance." in text
    misses = list_tables(text)[0]
    assert [row[:2] for row in misses[1:]] == [[CELL, "A-Y"]]
    assert "This arc is left out of the sensitivity tables" in text


def test_missed_arc_named_and_dropped(tmp_path, capsys):
    print("name a missed arc with its worst error and keep it out of alpha and beta, though its CSV holds it")
    build = tmp_path / "build"
    states = [("A", "B", "cell_rise"), ("B", "A", "cell_fall")]
    write_sensitivity(build, {CELL: sensitivity_rows(states, SLEWS[:3], LOADS[:3])})

    # Miss at two 50 mV pairs, 2.5 ps on the 2 ps floor the worse
    missed = arc_checks(CELL, "A-Y", n50p50=(40.0, -2.5), n10p50=(10.0, 2.25), bti=(20.0, 1.75))
    write_checks(build, missed + arc_checks(CELL, "B-Y"))
    output = tmp_path / "sensitivity.rst"
    code, captured = run_page("sensitivity", build, output, capsys)
    assert code == 0, captured.err
    text = output.read_text()

    # Name it with its error, and keep only B-Y in alpha and beta
    misses, middle, ages = list_tables(text)
    assert misses[1] == [CELL, "A-Y", "B", "cell_fall", "0.02", "0.003", "n50p50", "+40.000", "-2.500", "125.0"]
    assert "``arc:sensitivity/CELLNAME/PIN-OUT`` with its measured error" in text
    assert {row[1] for row in middle[1:]} == {"B-Y"}
    dropped = f"The CSVs still hold A-Y of {CELL}, which misses the joint-shift acceptance, so the table leaves it out."
    assert dropped in text

    # Keep judging it at the ages
    assert ages[1] == [CELL, "A-Y", "12.5", "12.5", "87.5"]


def test_age_miss_leaves_its_cell_out_of_that_age_alone(tmp_path, capsys):
    print("name a cell whose arc misses at pbti alone in the pbti sentence only")
    build = tmp_path / "build"
    plain_sensitivity(build)
    write_checks(build, arc_checks(CELL, "A-Y") + arc_checks(OTHER, "A-Y", pbti=(20.0, 2.5)))
    output = tmp_path / "sensitivity.rst"
    code, captured = run_page("sensitivity", build, output, capsys)
    assert code == 0, captured.err
    text = output.read_text()

    # Count the arc as met, since an age's miss is not the joint-shift acceptance's
    assert "Of 2 arcs, 2 meet the joint-shift acceptance." in text
    closing = text.rstrip().splitlines()[-1]
    assert closing == (f"The pbti library leaves out {OTHER}, since an arc of it misses at the shifts of pbti. "
                       "The nbti and bti libraries keep every cell.")
    assert list_tables(text)[1][2] == [OTHER, "A-Y", "12.5", "125.0", "12.5"]


@pytest.mark.parametrize("every", [True, False])
def test_empty_table_stands_for_a_cell_that_lost_every_arc(tmp_path, capsys, every):
    print(f"take an empty CSV when {'every' if every else 'not every'} arc of its cell misses, refuse it otherwise")
    build = tmp_path / "build"
    plain_sensitivity(build)
    write_sensitivity(build, {OTHER: []})
    changed = {"n50p10": (20.0, 3.25)} if every else {}
    write_checks(build, arc_checks(CELL, "A-Y") + arc_checks(OTHER, "A-Y", **changed))
    output = tmp_path / "sensitivity.rst"
    code, captured = run_page("sensitivity", build, output, capsys)
    print(f"  {captured.err.strip()}")
    if every:
        assert code == 0, captured.err
        assert list_tables(output.read_text())[0][1][:2] == [OTHER, "A-Y"]
    else:
        assert code == 1 and f"{OTHER}.csv: no row" in captured.err
        assert not output.exists()


def refused_check(tmp_path, capsys, rows):
    """Run the page on a check of these rows, and give the one line that refuses it."""
    build = tmp_path / "build"
    plain_sensitivity(build)
    write_checks(build, rows)
    output = tmp_path / "sensitivity.rst"
    code, captured = run_page("sensitivity", build, output, capsys)
    print(f"  {captured.err.strip()}")
    assert code == 1 and captured.err.count("\n") == 1 and str(check_file(build)) in captured.err
    assert not output.exists()
    return captured.err


def test_old_run_pair_is_refused(tmp_path, capsys):
    print("refuse a comparison at the old pair named run")
    rows = arc_checks(CELL, "A-Y") + [comparison(CELL, "A-Y", "run", 25.0, -0.5, shifts=(21.5, 33.25))]
    assert "pair is 'run'" in refused_check(tmp_path, capsys, rows)


def test_age_with_two_shifts_is_refused(tmp_path, capsys):
    print("refuse two rows of bti with different shifts")
    rows = arc_checks(CELL, "A-Y") + arc_checks(CELL, "B-Y")
    rows[-1][sensitivity.COLUMNS.index("dvn_mv")] = 13.5
    refusal = refused_check(tmp_path, capsys, rows)
    assert "pair bti shifts by (13.5, 40) mV, but line 7 shifts it by (13.33, 40) mV" in refusal


def test_arc_without_a_pair_is_refused(tmp_path, capsys):
    print("refuse an arc that lacks a comparison at pbti")
    rows = arc_checks(CELL, "A-Y") + [row for row in arc_checks(CELL, "B-Y") if row[8] != "pbti"]
    assert f"{CELL} B-Y has no comparison at pbti" in refused_check(tmp_path, capsys, rows)


def test_result_against_its_bound_is_refused(tmp_path, capsys):
    print("refuse a row that says pass with an error beyond its bound")
    rows = arc_checks(CELL, "A-Y", n50p50=(20.0, 3.0))
    rows[0][-1] = "pass"
    refusal = refused_check(tmp_path, capsys, rows)
    assert "result is pass, but an error of 3 ps against a bound of 2 ps is a miss" in refusal


@pytest.mark.parametrize("garble", ["a bad number", "a missing column", "an unknown name"])
@pytest.mark.parametrize("source", ["derates", "sensitivity", "check"])
def test_garbled_input_fails(tmp_path, capsys, source, garble):
    print(f"refuse a {source} CSV with {garble}")
    build = tmp_path / "build"
    write_derates(build, plain_derates())
    plain_sensitivity(build)

    # Garble one file of the build, written anew
    if source == "derates":
        columns, rows = list(ageing.DERATE_COLUMNS), plain_derates()["pbti"]
        number, dropped, value = "change_ps", "load_pf", ("table", "cell_slow")
    elif source == "sensitivity":
        columns, rows = list(pages.SENSITIVITY_COLUMNS), sensitivity_rows([("A", "B", "cell_rise")], SLEWS, LOADS)
        number, dropped, value = "alpha_ps_per_mv", "slew_ns", ("table", "cell_slow")
    else:
        columns, rows = list(sensitivity.COLUMNS), arc_checks(CELL, "A-Y")
        number, dropped, value = "error_ps", "allowed_ps", ("result", "maybe")
    if garble == "a bad number":
        rows[-1][columns.index(number)] = "1.2.5"
    elif garble == "a missing column":
        index = columns.index(dropped)
        columns.pop(index)
        rows = [row[:index] + row[index + 1:] for row in rows]
    else:
        rows[0][columns.index(value[0])] = value[1]
    path = {
        "derates": build / "lib" / "pbti" / CORNER / f"derates_{FLAVOUR}.csv",
        "sensitivity": build / "sensitivity" / CORNER / FLAVOUR / f"{OTHER}.csv",
        "check": check_file(build),
    }[source]
    write_csv(path, columns, rows)

    # Fail with one line naming the file and leave the old page alone
    output = tmp_path / "page.rst"
    output.write_text("the old page\n")
    code, captured = run_page("sensitivity" if source == "check" else source, build, output, capsys)
    print(f"  {captured.err.strip()}")
    assert code == 1
    assert captured.err.count("\n") == 1 and str(path) in captured.err
    assert output.read_text() == "the old page\n"
    assert list(tmp_path.glob("*.partial")) == []


def test_missing_age_fails(tmp_path, capsys):
    print("refuse derates without the pbti file")
    rows = plain_derates()
    del rows["pbti"]
    write_derates(tmp_path / "build", rows)
    output = tmp_path / "derates.rst"
    code, captured = run_page("derates", tmp_path / "build", output, capsys)
    print(f"  {captured.err.strip()}")
    assert code == 1
    assert str(tmp_path / "build" / "lib" / "pbti" / CORNER / f"derates_{FLAVOUR}.csv") in captured.err
    assert not output.exists()


@pytest.mark.parametrize("source", ["derates", "sensitivity", "check"])
def test_input_without_rows_fails(tmp_path, capsys, source):
    print(f"refuse a {source} CSV with a header and no row")
    build = tmp_path / "build"
    write_derates(build, plain_derates())
    plain_sensitivity(build)
    if source == "derates":
        path = write_csv(build / "lib" / "bti" / CORNER / f"derates_{FLAVOUR}.csv", ageing.DERATE_COLUMNS, [])
    elif source == "sensitivity":
        path = build / "sensitivity" / CORNER / FLAVOUR / f"{CELL}.csv"
        write_csv(path, pages.SENSITIVITY_COLUMNS, [])
    else:
        path = write_checks(build, [])
    output = tmp_path / "page.rst"
    code, captured = run_page("sensitivity" if source == "check" else source, build, output, capsys)
    print(f"  {captured.err.strip()}")
    assert code == 1 and str(path) in captured.err
    assert not output.exists()


def test_blank_run_is_refused(tmp_path):
    print("refuse a run given as blank words")
    with pytest.raises(SystemExit):
        pages.main(["derates", "--build", str(tmp_path), "--run", "  ", "--output", str(tmp_path / "page.rst")])
