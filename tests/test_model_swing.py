import numpy as np
import pytest

from measure.model import check_overdrive, output_limit
from measure.rawfile import Plot, RawFileError

NAMES = ["time", "v(voutp)", "v(voutn)", "v(inp_s)", "v(inn_s)", "v(xdut.s_r)", "v(xdut.s_ref)", "v(xdut.d_r)",
         "v(xdut.v_t)", "v(xdut.dp)", "v(xdut.dn)"]


def overdriven(limit=1.146, applied=0.2, drift=0.0, held_error=0.0, held_drift=0.0, points=61):
    """A transient that ramps the input in over 20 us and holds it to 60 us, as the model bench runs it."""
    time = np.linspace(0, 60e-6, points)
    ramp = np.clip((time - 1e-6) / 20e-6, 0, 1)
    output = limit * ramp + drift * time / time[-1]
    columns = {
        "time": time,
        "v(voutp)": 0.81 + output / 2, "v(voutn)": 0.81 - output / 2,
        "v(inp_s)": 0.35 + applied / 2 * ramp, "v(inn_s)": 0.35 - applied / 2 * ramp,
        "v(xdut.s_r)": np.full(points, 1.13), "v(xdut.s_ref)": np.full(points, 1.13),
        "v(xdut.v_t)": np.full(points, 0.94), "v(xdut.d_r)": np.full(points, 0.94),
        "v(xdut.dp)": 0.94 + held_error + held_drift * time / time[-1], "v(xdut.dn)": np.full(points, 0.94),
    }
    return Plot("Transient Analysis", NAMES, np.column_stack([columns[name] for name in NAMES]))


@pytest.mark.parametrize("limit", [1.146, 0.573])
def test_settled_limit_is_read(limit):
    print(f"a settled overdriven transient with a limit of {limit} V")
    plot = overdriven(limit)
    check_overdrive(plot)
    assert output_limit(plot) == pytest.approx(limit, abs=1e-9)


def test_undriven_point_fails():
    print("the transient fallback's point, whose sources keep their waveform value of zero")
    with pytest.raises(ValueError, match=r"\+0.0 mV of differential input"):
        check_overdrive(overdriven(limit=1.1e-6, applied=0.0))


def test_half_the_overdrive_fails():
    with pytest.raises(ValueError, match=r"\+100.0 mV of differential input"):
        check_overdrive(overdriven(applied=0.1))


def test_output_still_moving_fails():
    print("an output that drifts by 2 mV over the transient")
    with pytest.raises(ValueError, match="overdriven output moves"):
        output_limit(overdriven(drift=2e-3))


@pytest.mark.parametrize("held_error, held_drift, message", [(10e-3, 0.0, "boost_p is \\+10.00 mV off"),
                                                              (-10e-3, 0.0, "boost_p is -10.00 mV off"),
                                                              (0.0, 1e-3, "has not settled")])
def test_held_node_off_or_moving_fails(held_error, held_drift, message):
    with pytest.raises(ValueError, match=message):
        check_overdrive(overdriven(held_error=held_error, held_drift=held_drift))


def test_swapped_outputs_fail():
    with pytest.raises(ValueError, match="swapped"):
        output_limit(overdriven(limit=-1.146))


def test_operating_point_record_fails():
    print("a single operating point in place of the transient")
    plot = overdriven(points=61)
    single = Plot("Operating Point", NAMES, plot.data[-1:])
    with pytest.raises(ValueError):
        check_overdrive(single)
    with pytest.raises(ValueError):
        output_limit(single)


def test_missing_vector_fails():
    plot = overdriven()
    short = Plot("Transient Analysis", NAMES[:3], plot.data[:, :3])
    with pytest.raises(RawFileError):
        check_overdrive(short)
