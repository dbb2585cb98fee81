"""Device sweeps

Each ngspice session sweeps one device at one process and temperature over
a group of body bias planes: DC terminal currents over (Vgs, Vds, Vbs), then
transient ramps for the charges. The sessions' raw files are cached by
spice.run; lut.build turns them into LUT arrays.
"""
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import kit, settings, spice

MODEL_PREFIX = "sky130_fd_pr__"


@dataclass(frozen=True)
class Device:
    """One transistor model at one size."""
    model: str    # e.g. nfet_01v8
    w: float      # um
    l: float      # um

    @property
    def name(self):
        return f"{self.model}_w{_size(self.w)}_l{_size(self.l)}"

    @property
    def polarity(self):
        if self.model.startswith("nfet"):
            return 1
        if self.model.startswith("pfet"):
            return -1
        raise kit.KitError(f"device model {self.model} is neither nfet nor pfet")

    @property
    def instance_model(self):
        return MODEL_PREFIX + self.model


def _size(value):
    return f"{value:g}".replace(".", "p")


def parse_device(name):
    """Read a device name such as nfet_01v8_w0p65_l0p15."""
    try:
        model, rest = name.rsplit("_w", 1)
        width, length = rest.split("_l")
        return Device(model, float(width.replace("p", ".")), float(length.replace("p", ".")))
    except ValueError:
        raise kit.KitError(f"not a device name: {name!r}") from None


def vds_segments():
    """The Vds points of the two main DC sweeps: fine near zero, then coarse."""
    fine = np.round(np.arange(0.0, settings.VDS_FINE_MAX + 1e-9, settings.VDS_FINE_STEP), 6)
    start = settings.VDS_FINE_MAX + settings.VDS_STEP
    coarse = np.round(np.arange(start, settings.VDS_MAX + 1e-9, settings.VDS_STEP), 6)
    if abs(coarse[-1] - settings.VDS_MAX) > 1e-9:
        raise kit.KitError(f"Vds step {settings.VDS_STEP:g} V does not reach {settings.VDS_MAX:g} V")
    return fine, coarse


def axes():
    """Grids of the LUT, in the stored frame."""
    vgs = np.round(np.arange(settings.VGS_MIN, settings.VGS_MAX + 1e-9, settings.VGS_STEP), 6)
    fine, coarse = vds_segments()
    vds_main = np.concatenate([fine, coarse])
    vds = np.unique(np.concatenate([vds_main, settings.VDS_EXTRA]))
    vbs = np.array(settings.VBS_POINTS, dtype=float)
    charge_vgs = np.round(np.arange(settings.VGS_MIN, settings.VGS_MAX + 1e-9,
                                    settings.CHARGE_VGS_STEP), 6)
    charge_vds = np.round(np.arange(0.0, settings.VDS_MAX + 1e-9, settings.CHARGE_VDS_STEP), 6)
    return {"vgs": vgs, "vds_main": vds_main, "vds": vds, "vbs": vbs,
            "charge_vgs": charge_vgs, "charge_vds": charge_vds}


# BSIM4 outputs whose sum is each terminal's conduction current
CONDUCTION_OUTPUTS = ("id", "ibd", "ibs", "isub", "igidl", "igisl")


def _ramp(start, stop):
    """Breakpoints and stop time of a ramp at RAMP_RATE with lead and hold."""
    lead, hold = settings.RAMP_LEAD, settings.RAMP_HOLD
    duration = abs(stop - start) / settings.RAMP_RATE
    points = [(0, start), (lead, start), (lead + duration, stop), (lead + duration + hold, stop)]
    text = " ".join(f"{t:.6g} {v:.6g}" for t, v in points)
    return text, lead + duration + hold


def plane_groups():
    """Body bias planes of each sweep session.

    Every plane of a session iterates until the slowest converges, and a
    forward-biased body takes about 11 Newton iterations a DC point under
    the kit's init where the others take about 5. Each plane above
    settings.VBS_SHARED_MAX therefore runs in a session of its own, which
    halves the sweep time.
    """
    vbs = axes()["vbs"]
    shared = tuple(int(k) for k in range(len(vbs)) if vbs[k] <= settings.VBS_SHARED_MAX + 1e-9)
    alone = [(int(k),) for k in range(len(vbs)) if vbs[k] > settings.VBS_SHARED_MAX + 1e-9]
    if 0 not in shared:
        raise kit.KitError("the lowest body bias plane must be in the shared session")
    return [shared] + alone


def deck(device, process, temp, planes=None):
    """Render the sweep deck of one device at one process and temperature.

    planes selects the body bias planes of the session, all by default.
    The Vbs ramp, which ties the planes' charges together, runs on plane 0
    and only in the session that holds it.
    """
    grid = axes()
    sign = device.polarity
    planes = tuple(range(len(grid["vbs"]))) if planes is None else tuple(planes)
    instances, dc_saves, tran_saves = [], [], []
    for plane in planes:
        vbs = grid["vbs"][plane]
        body = sign * vbs
        instances += [
            f"* plane {plane}: Vbs = {vbs:g} V (stored frame)",
            f"ed{plane} d{plane} 0 dm 0 {sign}",
            f"eg{plane} g{plane} 0 gm 0 {sign}",
            f"vb{plane} b{plane} 0 dc {body:g} pwl(0 {body:g} 1 {body:g})",
            f"x{plane} d{plane} g{plane} 0 b{plane} {device.instance_model} w={device.w:g} l={device.l:g}",
        ]
        currents = [f"i(ed{plane})", f"i(eg{plane})", f"i(vb{plane})"]
        dc_saves += currents
        tran_saves += currents + [f"@m.x{plane}.m{device.instance_model}[{name}]"
                                  for name in CONDUCTION_OUTPUTS]
    small = []
    for vds in settings.VDS_EXTRA:
        small += [f"alter vdm dc = {vds:g}",
                  f"dc vgm {settings.VGS_MIN:g} {settings.VGS_MAX:g} {settings.VGS_STEP:g}",
                  "write dc_small.raw"]
    # Ramp Vds downward so that each ramp's DC start tests the high-field terms
    vds_ramp, vds_stop = _ramp(settings.VDS_MAX, 0.0)
    vgs_ramp, vgs_stop = _ramp(settings.VGS_MIN, settings.VGS_MAX)
    body_low, body_high = sign * grid["vbs"][0], sign * grid["vbs"][-1]
    vbs_ramp, vbs_stop = _ramp(body_low, body_high)
    vbs_block = ""
    if 0 in planes:
        vbs_block = "\n".join([
            f"alter @vgm[pwl] = [ 0 {settings.VGS_MIN:g} 1 {settings.VGS_MIN:g} ]",
            f"alter vb0 dc = {body_low:g}",
            f"alter @vb0[pwl] = [ {vbs_ramp} ]",
            f"tran {settings.RAMP_TSTEP:g} {vbs_stop:.6g} 0 {settings.RAMP_TSTEP:g}",
            "write ramp_vbs.raw"])
    return spice.render(
        "lut.sp", device=device.name, process=process, temp=f"{temp:g}",
        library=str(kit.model_library()), instances="\n".join(instances),
        dc_saves=_wrap(dc_saves), tran_saves=_wrap(tran_saves),
        vds_fine_max=f"{settings.VDS_FINE_MAX:g}", vds_fine_step=f"{settings.VDS_FINE_STEP:g}",
        vds_start=f"{settings.VDS_FINE_MAX + settings.VDS_STEP:g}",
        vds_max=f"{settings.VDS_MAX:g}", vds_step=f"{settings.VDS_STEP:g}",
        vgs_min=f"{settings.VGS_MIN:g}", vgs_max=f"{settings.VGS_MAX:g}",
        vgs_step=f"{settings.VGS_STEP:g}", dc_small="\n".join(small),
        charge_vgs=" ".join(f"{v:g}" for v in grid["charge_vgs"]),
        vds_ramp=vds_ramp, vds_stop=f"{vds_stop:.6g}",
        vgs_ramp=vgs_ramp, vgs_stop=f"{vgs_stop:.6g}", vbs_block=vbs_block,
        tstep=f"{settings.RAMP_TSTEP:g}")


def _wrap(names, per_line=12):
    """Split a long save list over several save lines."""
    lines = [" ".join(names[i:i + per_line]) for i in range(0, len(names), per_line)]
    return "\nsave ".join(lines)


OUTPUTS = ("dc.raw", "dc_small.raw", "ramp_vds.raw", "ramp_vgs.raw")


def run(device, process, temp, run_dir):
    """Sweep one device, one session a plane group.

    Returns [(planes, {file name: path})], the raw files each session
    wrote (cached). Each session has a folder of its own, so that one
    session's run does not clear another's files when the cache is off.
    """
    sessions = []
    for index, planes in enumerate(plane_groups()):
        outputs = OUTPUTS + (("ramp_vbs.raw",) if 0 in planes else ())
        files = spice.run(deck(device, process, temp, planes), Path(run_dir) / f"planes{index}",
                          outputs=outputs, name="lut")
        sessions.append((planes, files))
    return sessions
