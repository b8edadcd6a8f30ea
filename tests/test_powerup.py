import pytest

from nitstay.bench import BenchError
from nitstay.powerup import stored_code


@pytest.mark.parametrize("word, code", [("1fh", 31), ("20h", -32), ("3FH", -1), ("00h", 0)])
def test_stored_word_to_code(monkeypatch, word, code):
    monkeypatch.setenv("SIGNOFF_STORED", word)
    assert stored_code() == code


@pytest.mark.parametrize("word", ["40h", "-1h", "1gh", "20", "20.0", "1f"])
def test_garbled_stored_word_fails(monkeypatch, word):
    monkeypatch.setenv("SIGNOFF_STORED", word)
    with pytest.raises(BenchError):
        stored_code()
