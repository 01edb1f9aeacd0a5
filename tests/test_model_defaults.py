import pytest

from haspr import model_bench, model_defaults

MODEL = model_defaults.MODEL.read_text()


def parameters(tmp_path, values, extra=""):
    folder = tmp_path / "tt_1p20V_25C"
    (folder / "model").mkdir(parents=True)
    (folder / "model" / "haspr_params.svh").write_text(model_bench.parameter_file(values) + extra)
    return folder


def known_values():
    return {name: 1.5 + index for index, name in enumerate(model_bench.PARAMETERS)}


def test_defaults_known_answer(tmp_path):
    folder = parameters(tmp_path, known_values() | {"I_CELL_UA": 47.123456, "T_RESOLVE_NS": 0.0812345})
    model = tmp_path / "haspr_model.sv"
    model.write_text(MODEL)
    assert model_defaults.main([str(folder), "--commit", "0123abc", "--model", str(model)]) == 0
    text = model.read_text()
    assert "// Defaults: the model bench at tt_1p20V_25C on commit 0123abc" in text
    assert "parameter real I_CELL_UA           = 47.12,   // cell run:" in text
    assert "parameter real T_RESOLVE_NS        = 0.08123, // sense runs:" in text
    assert "parameter real I_PINS_NA           = 15.5     // sleep run" in text
    assert len(text.splitlines()) == len(MODEL.splitlines())


def test_defaults_keep_every_other_line():
    text = model_defaults.rewrite(MODEL, known_values(), "sf_1p08V_m20C", "fedcba9")
    changed = [(old, new) for old, new in zip(MODEL.splitlines(), text.splitlines()) if old != new]
    assert len(changed) == 1 + len(model_bench.PARAMETERS)
    assert all("parameter real" in new or "Defaults:" in new for _, new in changed)


def test_defaults_need_every_parameter(tmp_path):
    values = known_values()
    del values["C_BITLINE_FF"]
    text = "".join(f".{name}({value}),\n" for name, value in values.items())
    path = tmp_path / "haspr_params.svh"
    path.write_text(text)
    with pytest.raises(model_defaults.DefaultsError):
        model_defaults.read_parameters(path)


@pytest.mark.parametrize("text", [".I_CELL_UA(4,7),\n", "I_CELL_UA = 47\n", ".I_CELL_UA(47uA),\n"])
def test_defaults_refuse_a_garbled_file(tmp_path, text):
    folder = parameters(tmp_path, known_values(), extra=text)
    with pytest.raises(model_defaults.DefaultsError):
        model_defaults.read_parameters(folder / "model" / "haspr_params.svh")


def test_defaults_need_a_commit_and_a_model_that_has_them(tmp_path):
    with pytest.raises(model_defaults.DefaultsError):
        model_defaults.rewrite(MODEL, known_values(), "tt_1p20V_25C", "HEAD")
    with pytest.raises(model_defaults.DefaultsError):
        model_defaults.rewrite(MODEL.replace("I_OUTPUT", "X").replace("T_OUTPUT_NS", "T_OUT_NS"),
                               known_values(), "tt_1p20V_25C", "0123abc")
    assert model_defaults.main([str(tmp_path / "missing"), "--commit", "0123abc",
                                "--model", str(tmp_path / "model.sv")]) == 2
