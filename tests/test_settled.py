import pytest

from measure import MeasureError, settled

SUPPLY = 1.2


def line(label, start=0.6015, before=0.6015, end=0.6015, ibias=1.03e-6, released=1.2, holdb=1.2,
         supply=-6.2e-6):
    change_nv = abs(end - before) * 1e9
    return (f"point {label} {start:g} {before:.9g} {end:.9g} {change_nv:.6g} {ibias:g} {released:g} "
            f"{holdb:g} {supply:g}")


def split(*lines, labels=(-40, 27, 85)):
    return settled.split(settled.points("\n".join(lines), "point"), {label: SUPPLY for label in labels})


def test_running_points_are_taken():
    values, again = split(line(-40, 0.6010, 0.6010, 0.6010, 1.035e-6, supply=-6.0e-6), line(27),
                          line(85, 0.6013, 0.6013, 0.6013, supply=-6.5e-6))
    assert again == []
    assert values == {-40: (0.6010, 1.035e-6, -6.0e-6), 27: (0.6015, 1.03e-6, -6.2e-6),
                      85: (0.6013, 1.03e-6, -6.5e-6)}


@pytest.mark.parametrize("start", [0.2, 0.0, 0.65])
def test_a_point_that_reached_the_running_state_is_taken(start):
    values, again = split(line(-40), line(27, start=start), line(85))
    assert again == []
    assert values[27] == (0.6015, 1.03e-6, -6.2e-6)


@pytest.mark.parametrize("before", [0.6015 + 0.6e-6, 0.6015 - 0.6e-6])
def test_a_point_still_settling_is_powered_up(before):
    _, again = split(line(-40), line(27), line(85, start=0.6015, before=before))
    assert again == [85]


@pytest.mark.parametrize("before", [0.6015 + 0.4e-6, 0.6015 - 0.4e-6])
def test_a_point_moving_less_than_the_limit_is_taken(before):
    _, again = split(line(-40), line(27), line(85, start=0.6015, before=before))
    assert again == []


@pytest.mark.parametrize("vref", [0.2, 0.8])
def test_a_point_outside_the_running_range_is_powered_up(vref):
    _, again = split(line(-40, start=vref, before=vref, end=vref), line(27), line(85))
    assert again == [-40]


@pytest.mark.parametrize("node", ["released", "holdb"])
def test_a_point_with_the_starter_not_released_is_powered_up(node):
    _, again = split(line(-40), line(27, **{node: 0.3}), line(85))
    assert again == [27]


def test_aborted_and_missing_points_are_powered_up():
    _, again = split("point -40", line(27), labels=(-40, 27, 85))
    assert again == [-40, 85]


def test_a_garbled_point_is_powered_up():
    _, again = split(line(-40), line(27).replace(" 1.2 1.2 ", " 1.2 nan "), line(85))
    assert again == [27]


@pytest.mark.parametrize("text", [
    line(27) + "\n" + line(27),
    "point\n" + line(27),
    "point minus40 0.6 0.6 0.6 0 1e-6 1.2 1.2 -6e-6",
])
def test_refuses_a_duplicate_or_unlabelled_point(text):
    with pytest.raises(MeasureError):
        settled.points(text, "point")


def test_refuses_a_point_that_was_not_asked_for():
    with pytest.raises(MeasureError):
        split(line(-40), line(27), line(85), line(50))


def test_the_starter_is_judged_against_each_points_own_supply():
    text = "\n".join([line(1.08, released=0.6, holdb=1.08), line(1.32, released=0.6, holdb=1.32)])
    _, again = settled.split(settled.points(text, "point"), {1.08: 1.08, 1.32: 1.32})
    assert again == [1.32]
