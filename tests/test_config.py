# ============================================================================
# tests/test_config.py   specification and rule table loader tests
# ============================================================================
import pytest

from zisabl.config import ConfigError, Rules, load_spec


def test_spec_loads():
    spec = load_spec()
    assert spec.height == 2.72 and len(spec.tracks) == 6
    assert spec.n.width == 0.42 and spec.p.width == 0.73


def test_implants_and_devices():
    spec = load_spec()
    assert spec.hvtp == (1.25, 2.72)
    assert not hasattr(spec, "lvtn")
    assert spec.n.device == "sky130_fd_pr__nfet_01v8"
    assert spec.p.device == "sky130_fd_pr__pfet_01v8_hvt"


@pytest.mark.parametrize("text, key", [
    ("hvtp        = [1.25, 2.72]\n", "wells.hvtp"),
    ('device      = "sky130_fd_pr__nfet_01v8"\n', "bands.n.device"),
])
def test_missing_implant_or_device_key(edited_spec, text, key):
    with pytest.raises(ConfigError, match=f"zisabl.toml: missing key '{key}'"):
        load_spec(edited_spec(text, ""))


@pytest.mark.parametrize("old, new, message", [
    ("hvtp        = [1.25, 2.72]", "hvtp        = [2.72, 1.25]", "'wells.hvtp' must be"),
    ("hvtp        = [1.25, 2.72]", "hvtp        = [1.25]", "'wells.hvtp' must be"),
    ("hvtp        = [1.25, 2.72]", 'hvtp        = "1.25 2.72"', "'wells.hvtp' must be"),
    ('device      = "sky130_fd_pr__nfet_01v8"', "device      = 1.8", "'bands.n.device' must be str"),
    ('device      = "sky130_fd_pr__nfet_01v8"', "device      = [\"nfet\"]", "'bands.n.device' must be str"),
])
def test_garbled_implant_or_device_key(edited_spec, old, new, message):
    with pytest.raises(ConfigError, match=message):
        load_spec(edited_spec(old, new))


def test_missing_key_names_file_and_key(edited_spec):
    path = edited_spec("row_a_y     = 0.93\n", "")
    with pytest.raises(ConfigError, match=r"zisabl.toml: missing key 'gates.row_a_y'"):
        load_spec(path)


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
