# ==============================================================================
# tests/test_macro_pins.py    start state of the whole-macro benches' pins
# ==============================================================================
from benches import macro_pins


def test_pin_ic_starts_a_high_pin_high_and_its_inner_node_low():
    lines = macro_pins.pin_ic({"CEN": 1}).split("\n")
    assert ".ic v(cen)={vdd} v(xdcen.g)={vdd} v(xdcen.m)=0" in lines


def test_pin_ic_starts_a_low_pin_low_and_its_inner_node_high():
    lines = macro_pins.pin_ic({"CEN": 1}).split("\n")
    assert ".ic v(clk)=0 v(xdclk.g)=0 v(xdclk.m)={vdd}" in lines


def test_pin_ic_covers_every_input_pin_once():
    lines = macro_pins.pin_ic(macro_pins.code_levels(15)).split("\n")
    assert len(lines) == len(macro_pins.INPUTS) == 21
    assert ".ic v(trim3)={vdd} v(xdtrim3.g)={vdd} v(xdtrim3.m)=0" in lines
    assert ".ic v(tamper)=0 v(xdtamper.g)=0 v(xdtamper.m)={vdd}" in lines


def test_pin_ic_takes_a_bench_own_pins():
    lines = macro_pins.pin_ic({"ERASE": 0, "CEN": 1}, ["CLK", "CEN", "ERASE"]).split("\n")
    assert lines == [".ic v(clk)=0 v(xdclk.g)=0 v(xdclk.m)={vdd}",
                     ".ic v(cen)={vdd} v(xdcen.g)={vdd} v(xdcen.m)=0",
                     ".ic v(erase)=0 v(xderase.g)=0 v(xderase.m)={vdd}"]
