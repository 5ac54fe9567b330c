"""The trim DAC's benches: render, name and place the jobs."""
from __future__ import annotations

from pathlib import Path

from ... import BUILD
from ...pdk import Corner
from ...spice.netlist import render
from ...spice.run import Job
from ..opamp import bench as opamp_bench
from . import netlist, trim

HERE = Path(__file__).resolve().parent / "benches"
CODES = [(k, trim.code_to_bits(k)) for k in range(-trim.FULL, trim.FULL + 1)]
# Codes at which the sweep reports every DAC node of its nominal part (the SOA row): idle and both
# full scales, every switch in each of its states
SOA_CODES = (-trim.FULL, 0, trim.FULL)


def _run_dir(tag, corner, bench):
    return BUILD / "trimdac" / "runs" / (f"{tag}/" if tag else "") / corner.name / bench


def sweep_job(corner: Corner, samples: list[dict], p=None, op=None, tag="", opamp_text=None,
              soa=False, **bias) -> Job:
    """bias: `bias` (the line that replaces the ideal bias source) and `bias_cards` (what it needs);
    opamp_text: the extracted op-amp in place of the schematic one (netlist.include_text);
    soa: the first sample reports every DAC node at SOA_CODES (the check's SOA row)."""
    op_p = op or netlist.opamp_netlist.params()
    deck = render(HERE / "sweep.cir.j2", bench="sweep", corner=corner,
                  dut=netlist.include_text(p, op_p, opamp_text),
                  ibias=op_p["ibias"], samples=samples, codes=CODES, soa_codes=SOA_CODES,
                  soa_probes=netlist.probes(p) if soa else [], **bias)
    return Job(f"trimdac {corner.name} sweep", deck, _run_dir(tag, corner, "sweep"))


def mc_job(corner: Corner, runs: list[tuple[dict, list[int]]], name: str, seed: int, p=None, op=None,
           tag="") -> Job:
    op_p = op or netlist.opamp_netlist.params()
    deck = render(HERE / "mc.cir.j2", bench=name, corner=corner, dut=netlist.include_text(p, op_p),
                  ibias=op_p["ibias"], runs=runs, seed=seed)
    return Job(f"trimdac {corner.name} {name}", deck, _run_dir(tag, corner, name))


def opamp_job(bench: str, corner: Corner, code: int, p=None, op=None, tag="") -> Job:
    """One of the op-amp's own bench templates, with the op-amp + DAC at a fixed code as its DUT."""
    op_p = op or netlist.opamp_netlist.params()
    dut = netlist.fixed_code_opamp(trim.code_to_bits(code), p, op_p)
    deck = render(opamp_bench.HERE / f"{bench}.cir.j2", bench=bench, corner=corner, mismatch=False, opamp=dut,
                  ibias=op_p["ibias"], nodes=opamp_bench.NODES)
    return Job(f"trimdac {corner.name} {bench}@{code:+d}", deck, _run_dir(tag, corner, f"{bench}_{code:+d}"))
