# ngspice model of the spirals

from pathlib import Path

from .. import stack as stackmodule

PARAMETERS = ("ls", "rs", "rs1", "rsv", "rsp", "share", "cs", "cox", "rsi", "csi", "bulk", "tie", "plate", "rsub",
              "csub", "subbulk", "shunt", "turns", "din", "freq")
LEAST_RESISTANCE = 1e-6  # ohm
OPEN = 1e12  # ohm
READINGS = ("w", "s", "d", "nr_r")
# A block's RF routes in series with each port: inductance, and resistance on TopMetal2 and on TopMetal1 at the
# typical corner. They are zero on a schematic, where the route is a trace of 1e-18 H and 1 uohm.
LEADS = ("la", "ra2", "ra1", "lb", "rb2", "rb1")
LEAST_INDUCTANCE = 1e-18  # H


def number(value):
    return f"{value:.6g}"


def _corner_functions(kit):
    """The .func lines that give equation (1) at the corner's sheet resistance and temperature."""
    lines = [".func skin(rho) {sqrt(rho/(pi*freq*4e-7*pi))}",
             ".func eq1(rho, t) {rho/(skin(rho)*(1-exp(-t/skin(rho))))}"]
    for short, name, key in (("tm2", "TopMetal2", "RSTM2"), ("tm1", "TopMetal1", "RSTM1")):
        spread = kit.ranges[key]
        coefficient = kit.coefficients["TC1" + key]
        lines.append(f".func sheet_{short}(corner) {{((corner < -0.5) ? {number(spread.high)} : ((corner > 0.5) ? "
                     f"{number(spread.low)} : {number(spread.target)}))"
                     f"*(1+{number(coefficient)}*(temper-{number(stackmodule.TEMPERATURE0)}))}}")
        thickness = kit.conductor(name).thickness * 1e-6
        lines.append(f".func scale_{short}(corner) {{eq1(sheet_{short}(corner)*{number(thickness)}, {number(thickness)})"
                     f"/eq1({number(spread.target * thickness)}, {number(thickness)})}}")
    lines.append(f".func scale_blk(corner) {{{bulk_scale(kit, 'corner')}}}")
    return lines


def bulk_scale(kit, corner="spiral"):
    """The expression of the bulk's resistivity at a corner over its typical value, from RSBLK: the lowest
    at -1, the highest at +1."""
    spread = kit.ranges["RSBLK"]
    return (f"((({corner}) < -0.5) ? {number(spread.low)} : ((({corner}) > 0.5) ? {number(spread.high)} : "
            f"{number(spread.target)}))/{number(spread.target)}")


def _body(kit):
    """Elements of the pi model (the paper's figure 1) between the lead ends pi and mi, with the shunt branches
    to sub, and the routes that join the lead ends to the ports p and m."""
    return [*_corner_functions(kit),
            "* the block's routes from the ports to the lead ends, at the corner's sheet resistance; L8 and L9 are",
            "* what a coupling file couples a route by",
            f"L8 p p_route {{max(la, {number(LEAST_INDUCTANCE)})}}",
            f"R8 p_route pi r={{max(ra2*scale_tm2(spiral)+ra1*scale_tm1(spiral), {number(LEAST_RESISTANCE)})}}",
            f"L9 m m_route {{max(lb, {number(LEAST_INDUCTANCE)})}}",
            f"R9 m_route mi r={{max(rb2*scale_tm2(spiral)+rb1*scale_tm1(spiral), {number(LEAST_RESISTANCE)})}}",
            "* series branch: Ls and Rs, Rs by equation (1) at the corner",
            "* rs1 is TopMetal1 alone, rsv the underpass vias, rsp the strapped turns, where TopMetal2",
            "* carries share of the current at the typical corner, and the rest is TopMetal2 alone",
            "L1 pi mid {ls}",
            "R1 mid mi r={(rs-rs1-rsv-rsp)*scale_tm2(spiral)+rs1*scale_tm1(spiral)"
            "+rsp/(share/scale_tm2(spiral)+(1-share)/scale_tm1(spiral))+rsv}",
            "C1 pi mi {cs}",
            "* shunt branches, left out with shunt = 0: at each port Cox/2, then 2 RSi in parallel with CSi/2,",
            "* with the bulk share of RSi at the corner's RSBLK",
            "* The resistors are floored at 1 uohm, because ngspice warns on a zero resistance and swaps in its own",
            "* value, and a zero rsi (no loss in the branch) must simulate cleanly. 1 uohm under Cox/2 adds no loss.",
            ".func rsi_port(corner) {max(2*rsi*(1-bulk+bulk*scale_blk(corner)), "
            f"{number(LEAST_RESISTANCE)})}}",
            "C2 pi p_si {shunt*cox/2}",
            "R2 p_si sh r={rsi_port(spiral)}",
            "C4 p_si sh {shunt*csi/2}",
            "C3 mi m_si {shunt*cox/2}",
            "R3 m_si sh r={rsi_port(spiral)}",
            "C5 m_si sh {shunt*csi/2}",
            "* the shield sh: on the ring with tie = 0, where it is sub itself, or on p with tie = 1, where it",
            "* reaches sub through the oxide under it (plate) and the substrate below (rsub with its bulk share",
            "* subbulk, in parallel with csub)",
            f"R4 sh sub r={{(tie > 0.5) ? {number(OPEN)} : {number(LEAST_RESISTANCE)}}}",
            f"R5 sh pi r={{(tie > 0.5) ? {number(LEAST_RESISTANCE)} : {number(OPEN)}}}",
            "C6 sh sh_si {shunt*tie*plate}",
            f"R6 sh_si sub r={{max(rsub*(1-subbulk+subbulk*scale_blk(spiral)), {number(LEAST_RESISTANCE)})}}",
            "C7 sh_si sub {shunt*tie*csub}"]


def library(kit):
    """Text of inductor2.lib. It reads the corner parameter spiral and never defines it."""
    defaults = " ".join(f"{name}=0" for name in (*READINGS, *PARAMETERS, *LEADS)
                        if name not in ("shunt", "freq", "turns", "share"))
    lines = ["* emmcoil spiral model, generated by emmcoil.model.spice",
             "* Rs follows equation (1) of Yue and Wong at the corner's TopMetal2 and TopMetal1 sheet resistance",
             "* and temperature, and the bulk share of RSi follows RSBLK; the global parameter spiral (-1, 0, 1)",
             "* must come from the corner.",
             f".subckt inductor2 p m sub {defaults} share=1 shunt=1 turns=1 freq=2.4e9 coupled=1",
             *_body(kit),
             ".ends inductor2"]
    return "\n".join(lines) + "\n"


def instance_parameters(figures, readings, shunt=1, guard=None):
    """Instance parameters of one spiral: the deck readings first, then the model's figures.

    With a guard, the instance also reads that parameter as `coupled`. Only the cell's coupling file
    defines it, so that a deck without the file stops.
    """
    missing = [name for name in READINGS if name not in readings]
    if missing:
        raise ValueError(f"the spiral's deck readings lack {', '.join(missing)}")
    values = {**{name: readings[name] for name in READINGS}, **figures, "shunt": shunt}
    missing = [name for name in (*READINGS, *PARAMETERS) if name not in values]
    if missing:
        raise ValueError(f"the spiral's model lacks {', '.join(missing)}")
    units = {"w": 1e-6, "s": 1e-6, "d": 1e-6, "din": 1e-6}
    text = " ".join(f"{name}={number(values[name] * units.get(name, 1))}" for name in (*READINGS, *PARAMETERS))
    return text if guard is None else f"{text} coupled={{{guard}}}"


def standalone(name, kit, figures, readings):
    """A self-contained subcircuit of one spiral for your own benches (ports p, m, sub)."""
    values = instance_parameters(figures, readings)
    lines = [f"* spiral {name}, generated by emmcoil.model.spice",
             f".subckt {name}_model p m sub {values} {' '.join(f'{lead}=0' for lead in LEADS)}",
             *_body(kit),
             f".ends {name}_model"]
    return "\n".join(lines) + "\n"


def write(build_dir, kit, spirals):
    """Write build/models/inductor2.lib and build/models/NAME.lib for each (name, figures, readings)."""
    folder = Path(build_dir) / "models"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "inductor2.lib").write_text(library(kit))
    for name, figures, readings in spirals:
        (folder / f"{name}.lib").write_text(standalone(name, kit, figures, readings))
    return folder
