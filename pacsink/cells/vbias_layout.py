"""Layout of the Vbias generator, placed in rows and routed in channels by pacsink.placement."""

import math
import re

from pacsink import placement
from pacsink.cells import icell, vbias
from pacsink.layout import LayoutError, _load_kit
from pacsink.placement import Dummy, Plan, Row, common_centroid, interdigitate, spread

ICELL_PORTS = ("iout", "vbias", "vcasc", "row_n", "prev_n", "col_n", "dvdd", "vss")
SEGMENT = 40.0  # longest straight rppd segment
REPLICA_GAP = 2.0
CAP_GAP = 6.0  # the top plates of neighbouring capacitors couple strongly at 1 um
SHUNT_GAP = 2.0  # keeps the vbias drain of Mshunt clear of the casc_drain gate beside it


def draw_vbias(layout, point):
    _load_kit()
    replica = icell.draw_icell(layout, point)
    circuit = placement.parse(vbias.render(point), {"icell": ICELL_PORTS}, name="vbias")
    block = placement.draw_block(layout, circuit, plan(circuit), {"icell": replica})
    return block.cell


# DEVICE GROUPS
def members(circuit, prefix):
    """Devices named prefix followed by an index, in index order."""
    pattern = re.compile(re.escape(prefix) + r"(\d+)$")
    found = sorted((int(m.group(1)), name) for name in circuit.elements if (m := pattern.match(name)))
    if not found:
        raise LayoutError(f"vbias holds no {prefix}1")
    return [name for _, name in found]


def fingers(circuit, name):
    element = circuit.elements[name]
    return int(element.params.get("ng", 1)) if element.multiplier == 1 else element.multiplier


def segments(circuit, name):
    """A long straight resistor is split into series segments no taller than SEGMENT."""
    element = circuit.elements[name]
    if element.params.get("b", 0) or element.multiplier != 1:
        return [name]
    return [name] * max(1, math.ceil(element.um("l") / SEGMENT))


def assign(lines, names):
    """Lines of group labels with each label replaced by the group's next device."""
    queues = {group: list(devices) for group, devices in names.items()}
    return [[queues[group].pop(0) for group in line] for line in lines]


def finger_row(circuit, devices, dummy_net):
    """Unit fingers of the devices in one interdigitated row, with a dummy at each end."""
    counts = {name: fingers(circuit, name) for name in devices}
    odd = [name for name, count in counts.items() if count % 2]
    if len(odd) > 1:
        # Two odd groups cannot share the centre, so the devices stay whole, side by side.
        order = list(devices)
    else:
        order = interdigitate(counts)
    return [Dummy(order[0], dummy_net)] + order + [Dummy(order[-1], dummy_net)]


# PLAN
def plan(circuit):
    bigs = members(circuit, "XQbig")
    npn = assign(common_centroid({"small": 1, "big": len(bigs)}, 3, 3), {"small": ["XQsmall"], "big": bigs})

    ptat, total = members(circuit, "XRptat"), members(circuit, "XRsum")
    bandgap = assign([spread({"ptat": len(ptat), "sum": len(total)})], {"ptat": ptat, "sum": total})[0]
    conversion = members(circuit, "XRconvert") + ["XRconvert_trim"]

    legs = ["XMdriver", "XMlegbase", "XMleg0", "XMleg1", "XMleg2"]
    cascodes = ["XMdrivercascode", "XMlegbasecascode", "XMleg0cascode", "XMleg1cascode", "XMleg2cascode"]

    # the loop zero's capacitors fill the first row, and the last of them leads the second
    zero = members(circuit, "XCzero")

    rows = [
        # capacitors
        Row(zero[:-1] + ["XCrep"], gap=CAP_GAP),
        Row(zero[-1:] + ["XCfilter", "XCcompensate", "XCstart", "XCcasc"], gap=CAP_GAP),
        # setting, start-up and bias
        Row(["XMshift0", "XMshift1", "XMshift2", "XMdump0", "XMdump1", "XMdump2",
             "XMstartmirror", "XMstartsense", "XMstartdrive", "XMstartcascode", "XMlift", "XMnbias", "XMsinkpbias",
             "XMsinkcascode", "XMtarget_sink", "XMshift_sink", "XMcascodesmall", "XMcascodebig"]),
        Row(["XMpullup0", "XMpullup1", "XMpullup2", "XMpbias", "XMcascodegate", "XMstartload", "XMstartcopy",
             Dummy("XMmirror1", "avdd"), "XMmirror1", "XMmirror2", Dummy("XMmirror2", "avdd")]),
        # bandgap
        Row(npn[0]),
        Row(npn[1]),
        Row(npn[2]),
        # driver and output legs
        Row(finger_row(circuit, legs, "avdd") + ["XMlegnbias"]),
        Row(finger_row(circuit, cascodes, "avdd") + ["XMcascodenbias"]),
        # replicas
        Row(members(circuit, "Xreplica"), gap=REPLICA_GAP),
        # resistors, output stages and error amplifier
        Row(segments(circuit, "XRdrain") + ["XRcasc_drain", "XRcasc_offset", "XRfilter"]
            + bandgap + conversion + ["XRtarget"] + segments(circuit, "XRzero")),
        Row(["XMfollower", "XMsink", "XMcasc_follower", "XMcasc_sink", "XMcasc_diode",
             Dummy("XMinput_rep", "vss"), "XMinput_rep", "XMinput_target", Dummy("XMinput_target", "vss"),
             "XMtail", "XMsink_diode", "XMsink_out", "XMshift"]),
        Row(["XMshunt", "XMcasc_shunt", "XMcasc_source",
             "XMfold_rep", "XMsource_out", "XMfold_target", "XMfold_mirror"], gap=SHUNT_GAP),
    ]
    return Plan(
        rows=rows,
        wide={"avdd": 1.0, "vss": 1.0},
        quiet=("vbias_replica", "vbg"),
        noisy=("bias0", "bias1", "bias2", "select0", "select1", "select2"),
        guarded=("vbias", "vcasc"),
    )
