import importlib
import sys

COMMANDS = {
    "spec": "batlad.spec",
    "tables": "batlad.tablescmd",
    "ladder": "batlad.ladder",
    "crossings": "batlad.crossings",
    "predict": "batlad.models",
    "predictcheck": "batlad.predictcheck",
    "area": "batlad.area",
    "size": "batlad.sizer",
    "reference": "batlad.reference",
    "variant": "batlad.variants",
    "core": "batlad.core",
    "corenoise": "batlad.corenoise",
    "mc": "batlad.mc",
}
USAGE = """usage: python3 -m batlad COMMAND ...
  spec FILE                      read a spec file and print what it holds
  tables build SPEC              device tables and mismatch constants into build/tables/
  tables query DEV CORNER ...    look-up at one W, L and bias (tables query -h)
  tables pelgrom                 mismatch constants of both devices
  tables check SPEC              tables against direct ngspice runs and hand figures
  ladder ORDER RESPONSE ...      element values and figures of the ladder prototype (ladder -h)
  crossings SPEC CONFIG BENCH... benches at every corner of the spec file, crossings included
  predict integ --corner C       the model's figures under the benches' names (predict -h)
  predictcheck check|sweep SPEC CONFIG   the model against signoff sim runs of integ
  size SPEC                      area-minimising sizing: design/NAME.json and build/size/NAME.md
  reference check SPEC           the bias reference's model against ngspice .op at every corner
  reference compare SPEC         the candidate references and the design's, model and ngspice
  area check SPEC REPORT         the area model of integ against signoff's drawn area
  variant build DESIGN ENTRY     one integrator entry as the cell integ with its own sign-off configuration
  variant check DESIGN...        signoff's drc, lvs and pex on the integ entry of each design file
  core predict SPEC              the filter model of the core at the sign-off corners and tune ends
  core check SPEC CONFIG         the model's nominal figures against core_ac on the schematic
  core study SPEC CONFIG         model and benches side by side, 30 samples, core_op, reference ratio
  core thd SPEC CONFIG           core_thd on the extracted core: its drive against core_op, fourier, THD model
  corenoise SPEC CONFIG          input noise and common-mode gain, model beside core_noise and core_cm
  mc CONFIG N                    the core's mismatch rows with N samples on the extracted netlist
"""


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0] not in COMMANDS:
        sys.stderr.write(USAGE)
        return 2
    module = importlib.import_module(COMMANDS[argv[0]])
    return module.main(argv[1:])


if __name__ == "__main__":
    sys.exit(main())
