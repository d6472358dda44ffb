# openroad -python -exit antenna_pins.py: the antenna data the routed block holds for our cells.
# env: CF_ODB (6_final.odb), CF_PREFIX (our cell prefix, cf__)
# Prints `ANTPIN <master> <pin> <gate um2 or -> <diffusion um2 or ->` for every pin but power of
# every master of ours placed in the block (what check_antennas reads of it), then ANTPIN_DONE.
import os

from openroad import Design, Tech

tech = Tech()
design = Design(tech)
design.readDb(os.environ["CF_ODB"])
masters = {i.getMaster().getName(): i.getMaster() for i in design.getBlock().getInsts()}
for name in sorted(m for m in masters if m.startswith(os.environ["CF_PREFIX"])):
    for t in masters[name].getMTerms():
        if t.getSigType() in ("POWER", "GROUND"):
            continue
        model = t.getDefaultAntennaModel()
        gate = sum(a for a, _ in model.getGateArea()) if model is not None else 0.0
        diff = sum(a for a, _ in t.getDiffArea())
        print(f"ANTPIN {name} {t.getName()} {gate or '-'} {diff or '-'}")
print("ANTPIN_DONE")
