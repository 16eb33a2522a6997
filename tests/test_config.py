# ============================================================================
# tests/test_config.py   specification and rule table loader tests
# ============================================================================
import pytest

from zisabl.config import SPEC_PATH, ConfigError, Rules, load_spec


def edited(tmp_path, old, new):
    text = SPEC_PATH.read_text()
    assert old in text
    path = tmp_path / "zisabl.toml"
    path.write_text(text.replace(old, new))
    return path


def test_spec_loads():
    spec = load_spec()
    assert spec.height == 2.72 and len(spec.tracks) == 6
    assert spec.n.width == 0.42 and spec.p.width == 0.73


def test_missing_key_names_file_and_key(tmp_path):
    path = edited(tmp_path, "row_a_y     = 0.93\n", "")
    with pytest.raises(ConfigError, match=r"zisabl.toml: missing key 'gates.row_a_y'"):
        load_spec(path)


def test_malformed_pair(tmp_path):
    path = edited(tmp_path, "nwell       = [1.305, 2.91]", "nwell       = [2.91, 1.305]")
    with pytest.raises(ConfigError, match="'wells.nwell' must be"):
        load_spec(path)


def test_wrong_type(tmp_path):
    path = edited(tmp_path, 'name        = "unithd"', "name        = 4")
    with pytest.raises(ConfigError, match="'site.name' must be str"):
        load_spec(path)


def test_height_off_the_track_pitch(tmp_path):
    path = edited(tmp_path, "height      = 2.72", "height      = 2.75")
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
