"""Analog leaf cells of the RF-DAC drawn from the sizing table: the switch columns (each with its cell's LO
driver: the schematic's lo_drv, flattened into the column), the bias periphery and the MOS decoupling.
"""
from __future__ import annotations

from slate.sizing import decap_split, split

from . import compose as CP
from .geom import Cell, Rect

def lo_devs(z: dict, lop_in: str, lon_in: str, en: str, lop: str, lon: str, tag: str = "") -> tuple[list, list]:
    """The LO driver's strips (nfets, pfets) with the given net names: the schematic's lo_drv, device by device."""
    d = z["lo_driver"]
    inv, sc, L = d["inv_min"], d["stage_scale"], d["inv_min"]["L"]
    wn0, _ = split(2 * inv["wn"] * sc[0])
    wp0, _ = split(inv["wp"] * sc[0])
    wn1, _ = split(inv["wn"] * sc[1])
    wp1, _ = split(inv["wp"] * sc[1])
    wn2, _ = split(max(inv["wn"] * sc[2] / d["tf_over_tr"], inv["wn"]))
    wp2, _ = split(inv["wp"] * sc[2])
    p0, n0, p1, n1, pm, nm = (f"{x}{tag}" for x in ("P0", "N0", "P1", "N1", "Pm", "Nm"))
    enb, eni = f"ENB{tag}", f"ENI{tag}"
    # EN buffered by two minimum inverters on VDDA (the NANDs see a clean analog-domain level)
    nf = [CP.Dev("nfet", inv["wn"], L, [enb, "VSSA", eni], [en, enb], top=[en]),
          CP.Dev("nfet", wn0, L, [p0, pm, "VSSA"], [lop_in, eni], top=[lop_in]),
          CP.Dev("nfet", wn0, L, [n0, nm, "VSSA"], [lon_in, eni], top=[lon_in]),
          CP.Dev("nfet", wn1, L, [p1, "VSSA", n1], [p0, n0], top=[p0]),
          CP.Dev("nfet", wn2, L, [lop, "VSSA", lon], [p1, n1], top=[p1])]
    pf = [CP.Dev("pfet", inv["wp"], L, [enb, "VDDA", eni], [en, enb], top=[en]),
          CP.Dev("pfet", wp0, L, ["VDDA", p0, "VDDA"], [lop_in, eni], top=[lop_in]),
          CP.Dev("pfet", wp0, L, ["VDDA", n0, "VDDA"], [lon_in, eni], top=[lon_in]),
          CP.Dev("pfet", wp1, L, [p1, "VDDA", n1], [p0, n0], top=[p0]),
          CP.Dev("pfet", round(wp2 / 2, 3), L, ["VDDA", lop, "VDDA", lon, "VDDA"], [p1, p1, n1, n1], top=[p1])]
    return nf, pf


def _kind(model: str) -> str:
    """sky130_fd_pr model name -> strip kind."""
    return {"nfet_01v8": "nfet", "nfet_01v8_lvt": "nfet_lvt", "pfet_01v8": "pfet"}[model]


def _sign_quad(z: dict, w: int, sfx: str, lop: str, lon: str) -> tuple[list, list]:
    """Sign pair (2w fingers: SA/SB interleaved on a shared T) and the two quad strips (2w fingers each)."""
    u = z["unit"]
    g, q = u["sign"], u["quad"]
    n = 2 * w
    sa, sb, t = f"SA{sfx}", f"SB{sfx}", f"T{sfx}"
    ga, gb = f"GA{sfx}", f"GB{sfx}"
    sign = CP.Dev(_kind(g["model"]), g["W"], g["L"], [[sa, t, sb, t][k % 4] for k in range(n + 1)],
                  [[ga, gb, gb, ga][k % 4] for k in range(n)], top=[ga], down=[t])
    kind = _kind(q["model"])
    qa = CP.Dev(kind, q["W"], q["L"], [["OUTP", sa, "OUTN", sa][k % 4] for k in range(n + 1)],
                [[lop, lon, lon, lop][k % 4] for k in range(n)], top=[lop], down=[sa])
    qb = CP.Dev(kind, q["W"], q["L"], [["OUTN", sb, "OUTP", sb][k % 4] for k in range(n + 1)],
                [[lop, lon, lon, lop][k % 4] for k in range(n)], top=[lop], down=[sb])
    return [sign], [qb, qa]


def _switches(z: dict, w: int, sfx: str, msb: bool) -> tuple[list, list]:
    """Gate switches of the sign pair (and of the cal device): TG to VCASC + pull-down, per gate."""
    sw = z["switch"][f"w{w}"]
    L = sw["L"]
    ga, gb, gc = f"GA{sfx}", f"GB{sfx}", f"GC{sfx}"
    sp, spb, sn, snb = (f"{x}{sfx}" for x in ("SELP", "SELPB", "SELN", "SELNB"))
    nf = [CP.Dev("nfet", sw["pd_n_W"], L, [ga, "VSSA", gb], [spb, snb], top=[spb]),
          CP.Dev("nfet", sw["tg_n_W"], L, [ga, "VCASC", gb], [sp, sn], top=[sp])]
    pf = [CP.Dev("pfet", sw["tg_p_W"], L, [ga, "VCASC", gb], [spb, snb], top=[spb])]
    if msb:
        nf += [CP.Dev("nfet", sw["pd_n_W"], L, [gc, "VSSA"], ["CALB"], top=["CALB"]),
               CP.Dev("nfet", sw["tg_n_W"], L, [gc, "VCASC"], ["CAL"], top=["CAL"])]
        pf += [CP.Dev("pfet", sw["tg_p_W"], L, [gc, "VCASC"], ["CALB"], top=["CALB"])]
    return nf, pf


def lo_local(lo_n: list, lo_p: list, x: int, outputs: tuple[str, str] = ("LOPM", "LONM")) -> None:
    """The LO driver's nodes (NAND and inverter outputs, the NAND's series node) switch at f_LO: their rails
    stay over their own fingers (short: little capacitance) and the strips sit at x, just right of the
    shielded LO tracks, so that the inner nodes' spines run right over them and the outputs' rails reach
    their shielded tracks."""
    for d in lo_n + lo_p:
        d.local = [n for n in d.diff if n[:2] in ("P0", "N0", "P1", "N1", "Pm", "Nm") or n[:3] in ("ENB", "ENI")
                   or n in outputs]
        d.local_ext = 4300                     # six spine tracks either way: the four inner nodes, the outputs
        d.x = x


def lo_order(sw_n: list, sw_p: list, lo_n: list, lo_p: list) -> list:
    """Stacking order of the gate switches and the LO driver: each driver stage's NMOS and PMOS strips next
    to each other and to the stage they drive (NAND n | switch p + NAND p + inverter-1 p | inverter-1 n,
    inverter-2 n | inverter-2 p | then the quads; the EN buffer with the NANDs), so every driver node's
    spine is short: the driver's
    wiring capacitance, switched at f_LO, is most of what the layout adds to the supply power."""
    return sw_n + lo_n[:3] + sw_p + lo_p[:4] + lo_n[3:] + lo_p[4:]


LO_SHIELDED = ["VSSA#0", "LOP", "VSSA#1", "LON", "VSSA#2", "LOPM", "VSSA#3", "LONM", "VSSA#4"]
TOP_NETS = ["T", "OUTP", "OUTN", "VCASC", "SENSE", "LOP", "LON", "VDDA", "VSSA"]


def msb_column(z: dict, name: str = "sw_msb", n_vdda_decap: int = 0) -> tuple[Cell, CP.Column, dict[str, Rect]]:
    """One MSB cell's switch column (bottom-up): gate switches, LO driver, quads, sign pair, cal device.
    Ports: SEL*/CAL/CALB/LOEN leave at the bottom (from the digital block), the rest at the top."""
    w = z["architecture"]["msb_weight"]
    g = z["unit"]["sign"]
    sw_n, sw_p = _switches(z, w, "", True)
    lo_n, lo_p = lo_devs(z, "LOP", "LON", "LOEN", "LOPM", "LONM")
    lo_local(lo_n, lo_p, len(LO_SHIELDED) * 700 + 200)
    sign, quads = _sign_quad(z, w, "", "LOPM", "LONM")
    sc = CP.Dev(_kind(g["model"]), g["W"], g["L"], [["SENSE", "T"][k % 2] for k in range(w + 1)], ["GC"] * w,
                top=["GC"], down=["T"])
    devs = lo_order(sw_n, sw_p, lo_n, lo_p) + quads + sign + [sc]
    if n_vdda_decap:             # part of the VDDA decoupling, right beside this column's LO driver
        devs.append(decap_dev(z, "VDDA", n_vdda_decap))
    leave = {n: "top" for n in TOP_NETS}
    leave.update({n: "bottom" for n in ("SELP", "SELPB", "SELN", "SELNB", "CAL", "CALB", "LOEN")})
    c, col, sp = CP.column(name, devs, LO_SHIELDED, leave)
    return c, col, sp


def _quad_chain(z: dict, weights: list[int], sfx: list[str], lop: str, lon: str) -> list:
    """The quads of several cells in two strips (A: Q1/Q2 on SA, B: Q3/Q4 on SB), cell after cell on one
    diffusion: output regions alternate OUTP/OUTN and are shared by neighbouring fingers, also across cells.
    Per source region: a finger from the output before it and one to the output after it (the other one)."""
    q = z["unit"]["quad"]
    opp = {"OUTP": "OUTN", "OUTN": "OUTP"}
    out = []
    for half, lop_side in (("SB", "OUTN"), ("SA", "OUTP")):   # A: Q1 OUTP-LOP-SA; B: Q3 OUTN-LOP-SB
        g = lambda x: lop if x == lop_side else lon  # noqa: E731
        x = "OUTP"
        diff, gates = [x], []
        for w, s in zip(weights, sfx):
            for _ in range(w):
                gates.append(g(x))
                diff.append(f"{half}{s}")
                x = opp[x]
                gates.append(g(x))
                diff.append(x)
        out.append(CP.Dev(_kind(q["model"]), q["W"], q["L"], diff, gates, top=[lop],
                          down=[f"{half}{s}" for s in sfx]))
    return out


def lsb_block(z: dict, name: str = "sw_lsb") -> tuple[Cell, CP.Column, dict[str, Rect]]:
    """The binary LSB cells' switches in one column: gate switches per cell, the shared LO driver, the quads of
    all four cells chained on two strips, and a sign pair per cell. Cell i's nets end in i (T0..T3, ...).
    Each cell's sign pair sits right under its own stretch of the quad chain and its SA/SB/T rails are short
    (local), so a small cell carries little wiring on its switching nodes: per unit of current about what an
    MSB cell carries (the LSB and MSB groups then match in gain and phase)."""
    ws = z["architecture"]["lsb_weights"]
    sfx = [str(i) for i in range(len(ws))]
    sw_n, sw_p = [], []
    for w, s in zip(ws, sfx):
        n, p = _switches(z, w, s, False)
        sw_n += n
        sw_p += p
    lo_n, lo_p = lo_devs(z, "LOP", "LON", "LOEN", "LOPM", "LONM")
    lo_local(lo_n, lo_p, len(LO_SHIELDED) * 700 + 200)
    quads = _quad_chain(z, ws, sfx, "LOPM", "LONM")
    local = [f"{h}{s}" for h in ("SA", "SB") for s in sfx]
    x_off = (len(LO_SHIELDED) + 8) * 700 + 200      # right of the shielded LO tracks and the driver
    for q in quads:
        q.local = local
        q.x = x_off
    # finger pitch of the quad strip and the sign strips (both minimum length here): offset each sign strip
    # so that its first source stripe sits over its cell's first source stripe in the chain
    if z["unit"]["quad"]["L"] != z["unit"]["sign"]["L"]:
        raise ValueError("lsb_block aligns the sign strips to the quad chain: equal L expected")
    pitch = round(z["unit"]["quad"]["L"] * 1000) + 280
    chain = quads[1].diff                                  # strip A: ... SA<i> ...
    signs = {}
    for w, s in zip(ws, sfx):
        sg, _ = _sign_quad(z, w, s, "LOPM", "LONM")
        k = chain.index(f"SA{s}")
        sg[0].x = x_off + k * pitch
        sg[0].local = [f"SA{s}", f"SB{s}", f"T{s}"]
        signs[s] = sg[0]
    # two rows of sign pairs right above the quads, cells 0 and 2 on one, 1 and 3 on the other: a cell's
    # stretch of the chain never touches the other cell's on its row, so they can sit side by side
    signs["2"].same_row = True
    signs["3"].same_row = True
    signs = [signs["0"], signs["2"], signs["1"], signs["3"]]
    devs = lo_order(sw_n, sw_p, lo_n, lo_p) + quads + signs
    leave = {n: "top" for n in ["OUTP", "OUTN", "VCASC", "LOP", "LON", "VDDA", "VSSA"] + [f"T{s}" for s in sfx]}
    leave.update({f"{p}{s}": "bottom" for p in ("SELP", "SELPB", "SELN", "SELNB") for s in sfx})
    leave["LOEN"] = "bottom"
    return CP.column(name, devs, LO_SHIELDED, leave)


def bias_periph(z: dict, name: str = "bias_periph") -> tuple[Cell, CP.Column, dict[str, Rect]]:
    """The Sooch bias except its unit-device mirrors M3/MX (those sit in the current-source array):
    M4 (branch-B cascode), M6 (diode) on M5 (triode), and the PMOS mirror MP1/MP2 interleaved on one strip."""
    u, b = z["unit"], z["bias"]
    n = int(b["n_ref_units"])
    g = u["sign"]
    wp, mp = split(b["Mp"]["W"])
    devs = [
        CP.Dev("nfet", b["M5"]["W"], b["M5"]["L"], ["N5", "VSSA"], ["VCASC"], top=["VCASC"]),
        CP.Dev(_kind(g["model"]), g["W"], g["L"], [["VCASC", "N5"][k % 2] for k in range(n + 1)], ["VCASC"] * n,
               top=["VCASC"], down=["N5"]),
        CP.Dev(_kind(g["model"]), g["W"], g["L"], [["IREF", "N3"][k % 2] for k in range(n + 1)], ["VCASC"] * n,
               top=["VCASC"], down=["N3"]),
        CP.Dev(_kind(b["Mp"]["model"]), wp, b["Mp"]["L"],
               [["PX", "VDDA", "VCASC", "VDDA"][k % 4] for k in range(2 * mp + 1)], ["PX"] * (2 * mp),
               top=["PX"], down=["VDDA"]),
    ]
    leave = {"IREF": "top", "N3": "bottom", "PX": "bottom", "VCASC": "both", "VDDA": "bottom", "VSSA": "bottom"}
    return CP.column(name, devs, [], leave)


DECAPS = (("vcasc", "VCASC"), ("vb", "IREF"), ("vdda", "VDDA"))   # sizing-table key, gate net


def decap_fingers(z: dict, key: str) -> tuple[float, int]:
    """(finger width, fingers) of a decoupling capacitor: its W split as the schematic splits it."""
    return decap_split(z["bias_decap"][key]["W"])


def decap_plan(z: dict, capacity: list[int], placed: dict[str, int] | None = None) -> list[list[tuple[str, int]]]:
    """Split the decoupling fingers over strips of the given capacities, in the order VCASC, IREF (VB), VDDA;
    `placed` = fingers already drawn elsewhere (e.g. in the switch columns). A strip takes up to two nets (one
    contacted above the diffusion, one below), so a net's last fingers and the next net's first share a strip
    instead of leaving it part empty. Returns per strip [(gate net, fingers), ...]."""
    placed = placed or {}
    left = [[gate, decap_fingers(z, key)[1] - placed.get(gate, 0)] for key, gate in DECAPS]
    left = [x for x in left if x[1] > 0]
    out = []
    for cap in capacity:
        strip = []
        while left and cap > 0 and len(strip) < 2:
            n = min(cap, left[0][1])
            strip.append((left[0][0], n))
            cap -= n
            left[0][1] -= n
            if left[0][1] == 0:
                left.pop(0)
        if not strip:
            break
        out.append(strip)
    if left:
        raise ValueError(f"decoupling does not fit: {left} fingers left over")
    return out


def decap_dev(z: dict, gate: str | list[tuple[str, int]], n: int = 0) -> CP.Dev:
    """A strip of decoupling fingers, diffusion on VSSA: `gate` fingers on one net, or segments
    [(net, fingers), ...] of up to two nets (the first contacted above the diffusion, the second below)."""
    segs = [(gate, n)] if isinstance(gate, str) else gate
    keys = [next(k for k, g in DECAPS if g == net) for net, _ in segs]
    dcs = [z["bias_decap"][k] for k in keys]
    w = {decap_fingers(z, k)[0] for k in keys}
    if len(w) > 1 or len({(d["model"], d["L"]) for d in dcs}) > 1:
        raise ValueError(f"decoupling nets {[g for g, _ in segs]} of different finger size cannot share a strip")
    gates = [net for net, k in segs for _ in range(k)]
    return CP.Dev(_kind(dcs[0]["model"]), w.pop(), dcs[0]["L"], ["VSSA"] * (len(gates) + 1), gates,
                  top=[segs[0][0]], down=["VSSA"])


def decaps(z: dict, name: str, strips: list[list[tuple[str, int]]], leave: str = "bottom") -> tuple[Cell, CP.Column, dict[str, Rect]]:
    """MOS decoupling strips ([(gate net, fingers), ...] each) of the sizing table's finger width and length."""
    devs = [decap_dev(z, segs) for segs in strips]
    nets = sorted({g for segs in strips for g, _ in segs}) + ["VSSA"]
    return CP.column(name, devs, [], {n: leave for n in nets})
