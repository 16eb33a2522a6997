# ============================================================================
# tests/test_config.py   specification and rule table loader tests
# ============================================================================
import pytest

from zisabl.config import SPEC_PATH, ConfigError, Rules, load_spec


@pytest.mark.parametrize("devices, n_width, p_width", [
    ("specified", 0.42, 0.42),
    ("hd", 0.42, 0.73),
])
def test_spec_loads(devices, n_width, p_width):
    spec = load_spec(devices=devices)
    assert spec.devices == devices
    assert spec.height == 2.72 and len(spec.tracks) == 6
    assert spec.n.width == n_width and spec.p.width == p_width


def test_specified_set_is_the_default():
    assert load_spec() == load_spec(devices="specified")


def test_implants_and_devices_of_the_specified_set():
    spec = load_spec(devices="specified")
    assert spec.hvtp == (2.34, 2.72)
    assert spec.lvtn == (0.19, 0.97) and spec.lvtn_edge == 0.26
    assert spec.n.device == "sky130_fd_pr__nfet_01v8_lvt"
    assert spec.p.device == "sky130_fd_pr__pfet_01v8"
    assert (spec.row_a_y, spec.row_b_y) == (1.065, 1.42)


def test_implants_and_devices_of_the_hd_set():
    spec = load_spec(devices="hd")
    assert spec.hvtp == (1.25, 2.72)
    assert spec.lvtn is None and spec.lvtn_edge == 0.0
    assert spec.n.device == "sky130_fd_pr__nfet_01v8"
    assert spec.p.device == "sky130_fd_pr__pfet_01v8_hvt"
    assert (spec.row_a_y, spec.row_b_y) == (0.93, 1.43)


def test_unknown_device_set_names_the_file():
    with pytest.raises(ConfigError) as error:
        load_spec(devices="nokit")
    assert str(error.value) == f"{SPEC_PATH}: no device set 'nokit' (sets: specified, hd)"


@pytest.mark.parametrize("text, devices, key", [
    ("hvtp        = [2.34, 2.72]\n", "specified", "devices.specified.hvtp"),
    ("lvtn_edge   = 0.26\n", "specified", "devices.specified.lvtn_edge"),
    ('n_device    = "sky130_fd_pr__nfet_01v8_lvt"\n', "specified", "devices.specified.n_device"),
    ("hvtp        = [1.25, 2.72]\n", "hd", "devices.hd.hvtp"),
    ('n_device    = "sky130_fd_pr__nfet_01v8"\n', "hd", "devices.hd.n_device"),
])
def test_missing_implant_or_device_key(edited_spec, text, devices, key):
    with pytest.raises(ConfigError, match=f"zisabl.toml: missing key '{key}'"):
        load_spec(edited_spec(text, ""), devices=devices)


def test_missing_key_of_the_other_set_is_not_read(edited_spec):
    path = edited_spec("hvtp        = [1.25, 2.72]\n", "")
    assert load_spec(path, devices="specified").hvtp == (2.34, 2.72)


@pytest.mark.parametrize("old, new, devices, message", [
    ("hvtp        = [2.34, 2.72]", "hvtp        = [2.72, 2.34]", "specified",
     "'devices.specified.hvtp' must be"),
    ("lvtn        = [0.19, 0.97]", "lvtn        = [0.19]", "specified",
     "'devices.specified.lvtn' must be"),
    ("lvtn_edge   = 0.26", 'lvtn_edge   = "0.26"', "specified",
     "'devices.specified.lvtn_edge' must be float"),
    ("hvtp        = [1.25, 2.72]", "hvtp        = [2.72, 1.25]", "hd", "'devices.hd.hvtp' must be"),
    ("hvtp        = [1.25, 2.72]", "hvtp        = [1.25]", "hd", "'devices.hd.hvtp' must be"),
    ("hvtp        = [1.25, 2.72]", 'hvtp        = "1.25 2.72"', "hd", "'devices.hd.hvtp' must be"),
    ('n_device    = "sky130_fd_pr__nfet_01v8"', "n_device    = 1.8", "hd",
     "'devices.hd.n_device' must be str"),
    ('n_device    = "sky130_fd_pr__nfet_01v8"', 'n_device    = ["nfet"]', "hd",
     "'devices.hd.n_device' must be str"),
])
def test_garbled_implant_or_device_key(edited_spec, old, new, devices, message):
    with pytest.raises(ConfigError, match=message):
        load_spec(edited_spec(old, new), devices=devices)


@pytest.mark.parametrize("text, devices, key", [
    ("row_a_y     = 1.065\n", "specified", "devices.specified.row_a_y"),
    ("row_a_y     = 0.93\n", "hd", "devices.hd.row_a_y"),
    ("length      = 0.15\n", "hd", "gates.length"),
])
def test_missing_key_names_file_and_key(edited_spec, text, devices, key):
    path = edited_spec(text, "")
    with pytest.raises(ConfigError, match=f"zisabl.toml: missing key '{key}'"):
        load_spec(path, devices=devices)


def test_malformed_pair(edited_spec):
    path = edited_spec("nwell       = [1.305, 2.91]", "nwell       = [2.91, 1.305]")
    with pytest.raises(ConfigError, match="'wells.nwell' must be"):
        load_spec(path)


def test_wrong_type(edited_spec):
    path = edited_spec('name        = "unithd"', "name        = 4")
    with pytest.raises(ConfigError, match="'site.name' must be str"):
        load_spec(path)


def test_height_off_the_track_pitch(edited_spec):
    path = edited_spec("height      = 2.72", "height      = 2.75")
    with pytest.raises(ConfigError, match="whole number of track pitches"):
        load_spec(path)


def test_garbled_toml(tmp_path):
    path = tmp_path / "zisabl.toml"
    path.write_text("[site\n")
    with pytest.raises(ConfigError, match="zisabl.toml"):
        load_spec(path)


def test_missing_spec_file(tmp_path):
    with pytest.raises(ConfigError, match="file not found"):
        load_spec(tmp_path / "none.toml")


def test_rule_value_must_be_positive(tmp_path):
    path = tmp_path / "rules.toml"
    path.write_text('[rules]\n"poly.2" = { value = -0.21 }\n')
    with pytest.raises(ConfigError, match="positive number"):
        Rules(path)
