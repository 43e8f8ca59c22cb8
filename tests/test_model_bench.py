from valence import model, model_bench, trim


def test_trim_word_is_the_procedure_word(monkeypatch):
    monkeypatch.setattr(model, "find_word", lambda converter: trim.TrimResult(21, -0.07, {}, False))
    assert model_bench.trim_word(None) == (21, None)


def test_failed_procedure_falls_back_to_the_middle_word(monkeypatch):
    def broken(converter):
        raise trim.TrimError("gap moves +0.0182 LSB a step")

    monkeypatch.setattr(model, "find_word", broken)
    word, failure = model_bench.trim_word(None)
    assert word == 16
    assert "+0.0182" in failure


def test_other_errors_are_not_caught(monkeypatch):
    def crash(converter):
        raise model.ModelError("no stage parameters")

    monkeypatch.setattr(model, "find_word", crash)
    try:
        model_bench.trim_word(None)
    except model.ModelError:
        return
    raise AssertionError("a model error must not become a word")
