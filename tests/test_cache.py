import json

import pytest

from ilpadcorner.cache import Cache, CacheError


def test_absent_entry_is_a_miss(tmp_path):
    assert Cache(tmp_path).get("0" * 64) is None


def test_entry_is_written_whole_and_read_back(tmp_path):
    cache = Cache(tmp_path / "cache")
    key = "a" * 64
    cache.put(key, {"t0_leak0": {"p0_leak0_vdd": 1e-10}})
    assert cache.get(key) == {"t0_leak0": {"p0_leak0_vdd": 1e-10}}
    assert [path.name for path in (tmp_path / "cache").iterdir()] == [f"{key}.json"]


def test_rewrite_replaces_the_entry(tmp_path):
    cache = Cache(tmp_path)
    key = "b" * 64
    cache.put(key, {"a": {"x": 1.0}})
    cache.put(key, {"a": {"x": 2.0}})
    assert cache.get(key) == {"a": {"x": 2.0}}


def test_failed_rename_leaves_no_entry_and_no_temporary(tmp_path, monkeypatch):
    cache = Cache(tmp_path)
    key = "c" * 64

    def refuse(source, target):
        raise OSError("disk full")

    monkeypatch.setattr("ilpadcorner.cache.os.replace", refuse)
    with pytest.raises(OSError, match="disk full"):
        cache.put(key, {"a": {"x": 1.0}})
    assert list(tmp_path.iterdir()) == []


def test_garbled_entry_fails_naming_the_file(tmp_path):
    key = "d" * 64
    (tmp_path / f"{key}.json").write_text('{"key": "dddd", "results": {')
    with pytest.raises(CacheError, match=f"{key}.json does not parse"):
        Cache(tmp_path).get(key)


def test_entry_under_another_key_fails(tmp_path):
    key = "e" * 64
    (tmp_path / f"{key}.json").write_text(json.dumps({"key": "f" * 64, "results": {}}))
    with pytest.raises(CacheError, match="lacks its key or results"):
        Cache(tmp_path).get(key)
