import pytest

from iseo_trim import sizes


def write(tmp_path, text):
    path = tmp_path / "sizes.toml"
    path.write_text(text)
    return sizes.load(path)


def test_missing_file_names_the_file(tmp_path):
    path = tmp_path / "gone.toml"
    with pytest.raises(sizes.SizesError, match="gone.toml: sizes file not found"):
        sizes.load(path)


def test_garbled_file_names_the_file(tmp_path):
    with pytest.raises(sizes.SizesError, match="sizes.toml: not valid TOML"):
        write(tmp_path, "[nmos\nunit_w = 3\n")


def test_missing_key_names_file_and_key(tmp_path):
    table = write(tmp_path, "[nmos]\nunit_w = 3.0\n")
    with pytest.raises(sizes.SizesError, match=r"sizes.toml: key nmos.unit_l is missing"):
        table.length("nmos.unit_l")


def test_wrong_type_names_the_key(tmp_path):
    table = write(tmp_path, '[nmos]\nunit_w = "3u"\nMN1 = 8.0\n')
    with pytest.raises(sizes.SizesError, match="key nmos.unit_w must be a number"):
        table.length("nmos.unit_w")
    with pytest.raises(sizes.SizesError, match="key nmos.MN1 must be a whole number"):
        table.count("nmos.MN1")


@pytest.mark.parametrize("value, good", [(0.13, True), (0.125, False), (100.0, True), (100.005, False)])
def test_length_limits(tmp_path, value, good):
    table = write(tmp_path, f"[nmos]\nunit_l = {value}\n")
    if good:
        assert table.length("nmos.unit_l") == value
    else:
        with pytest.raises(sizes.SizesError, match="outside"):
            table.length("nmos.unit_l")


def test_off_grid_length(tmp_path):
    table = write(tmp_path, "[nmos]\nunit_l = 4.002\n")
    with pytest.raises(sizes.SizesError, match="off the 0.005 um grid"):
        table.length("nmos.unit_l")


@pytest.mark.parametrize("value, good", [(1, True), (0, False), (1000, True), (1001, False)])
def test_count_limits(tmp_path, value, good):
    table = write(tmp_path, f"[nmos]\nMN1 = {value}\n")
    if good:
        assert table.count("nmos.MN1") == value
    else:
        with pytest.raises(sizes.SizesError, match="outside"):
            table.count("nmos.MN1")


def test_design_choice(tmp_path):
    table = write(tmp_path, '[design]\nsources = "steered"\n')
    assert table.choice("design.sources", ("switched", "steered")) == "steered"
    with pytest.raises(sizes.SizesError, match="design.sources must be one of switched, steered, got 'steerd'"):
        write(tmp_path, '[design]\nsources = "steerd"\n').choice("design.sources", ("switched", "steered"))
    with pytest.raises(sizes.SizesError, match="key design.sources is missing"):
        write(tmp_path, "[design]\n").choice("design.sources", ("switched", "steered"))


def test_design_names_round_trip_and_only_there(tmp_path):
    path = tmp_path / "pump.sizes.toml"
    data = {"design": {"sources": "switched"}, "steer": {"MNS": 4}}
    sizes.dump(data, path, ["test"])
    assert sizes.load(path).data == data
    with pytest.raises(sizes.SizesError, match="only numbers"):
        sizes.dump({"steer": {"sources": "switched"}}, path, ["test"])
