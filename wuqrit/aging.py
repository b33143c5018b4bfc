# BTI aging of the corner models

from . import WuqritError

# Impact of Bias Temperature Instability on Soft Error Susceptibility, Sections I and II.A:
# the threshold shift grows as t^(1/6) and the pMOS shift reaches 50 mV over ten years. Section V ages the
# strength terms of the Qcrit model by the same law, t in years.
DVTH_P_10Y = 0.050
PBTI_RATIO = 0.5
EXPONENT = 1.0 / 6.0

PFET = "sky130_fd_pr__pfet_01v8_hvt"
NFET = "sky130_fd_pr__nfet_01v8"
# The kit's threshold parameter of a device, which its subcircuit scales into delvto
PARAMETER_NAME = "sw_vth0_{device}_mc"
PARAMETER = {PFET: PARAMETER_NAME.format(device=PFET), NFET: PARAMETER_NAME.format(device=NFET)}
# The one size of each device, w and l in um, at which the parameters give exactly the shift
SIZE = {PFET: (1.0, 0.15), NFET: (0.65, 0.15)}


def dvth_p(years):
    """Increase of |Vth| of every pMOS after the given age, in volts."""
    if years < 0:
        raise ValueError(f"negative age {years} years")
    return DVTH_P_10Y * (years / 10.0) ** EXPONENT


def dvth_n(years):
    """Increase of Vth of every nMOS after the given age, in volts."""
    return PBTI_RATIO * dvth_p(years)


def geometry_factor(device, width, length):
    """The factor by which the kit's device subcircuit scales its sw_vth0 parameter into delvto.

    The expressions are the kit's own, from the delvto lines of libs.tech/combined/continuous/models_fet.spice.
    """
    if device == PFET:
        return ((0.023 * 8 / length + 0.977) * (0.024 * 7 / width + 0.976)
                * (0.00055 * 56 / (width * length) + 0.99945))
    if device == NFET:
        return ((0.008 * 8 / length + 0.992) * (0.035 * 7 / width + 0.965)
                * (0.001 * 56 / (width * length) + 0.999))
    raise ValueError(f"no aging map for device {device}")


def kit_parameters(years):
    """The kit parameters that shift delvto by the aged threshold of the devices of SIZE.

    A larger |Vth| of a pMOS is a more negative delvto, and a larger Vth of an nMOS a more positive one.
    """
    return {
        PARAMETER[PFET]: -dvth_p(years) / geometry_factor(PFET, *SIZE[PFET]),
        PARAMETER[NFET]: +dvth_n(years) / geometry_factor(NFET, *SIZE[NFET]),
    }


def check_sizes(cell):
    """Refuse a cell that holds a device of another kind or size than SIZE.

    The kit scales each sw_vth0 parameter by a geometry factor of w and l, so one parameter value gives
    the intended shift at one device size only.
    """
    for device in cell.devices:
        if SIZE.get(device.model) != (device.width, device.length):
            sizes = " and ".join(f"{model} w={w:g} l={l:g}" for model, (w, l) in SIZE.items())
            raise WuqritError(f"{cell.short}: device {device.name} is {device.model} w={device.width:g} "
                              f"l={device.length:g}, and the aging parameters give the exact shift only for {sizes}")
    return cell
