"""Planted-fault campaign (purse.faults), short form: the circuit faults
(bandgap ratio device mis-sized, shorted trim-DAC unit cell) must fail the
trip rows of the DC bench while the clean design passes them; the layout
faults are run by tests/test_layout.py on the same functions. The DC runs are the
short campaign's (make benches-short): held here, never run again."""
import pytest

from purse import campaign, faults



def test_circuit_faults_caught(capsys):
    try:
        campaign.results(full=False)       # the fault runs are there, fresh, none failed
    except RuntimeError as e:
        pytest.fail(str(e))
    rc = faults.main(["--only", ",".join(faults.CIRCUIT)])
    out = capsys.readouterr().out
    print(out)
    assert "clean            PASS" in out
    for n in faults.CIRCUIT:
        assert f"{n:16} CAUGHT" in out, out
    assert rc == 0


def test_fault_is_planted_in_a_copy_only():
    before = open(f"{faults.bench_dc.NETDIR}/purse_sup3v3_bgcomp.spice").read()
    d = faults.faulted_netdir("bg_ratio")
    assert d.startswith(faults.OUT)
    after = open(f"{d}/purse_sup3v3_bgcomp.spice").read()
    assert after.count("npn13G2") == before.count("npn13G2") - 2
    assert open(f"{faults.bench_dc.NETDIR}/purse_sup3v3_bgcomp.spice").read() == before


def test_unplantable_fault_is_an_error():
    with pytest.raises(faults.FaultSetupError):
        faults.bg_ratio("* a netlist without the 8x device\n")


def test_unknown_fault_name_exits_2():
    assert faults.main(["--only", "no_such_fault"]) == 2
