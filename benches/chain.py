#!/usr/bin/env python3
"""Writes the speed bench's chain: N sg13g2_inv_4 stages, each driving a 10-segment RC line into the next."""

import argparse
import os
import sys

SEGMENTS = 10
SEGMENT_OHMS = 50
SEGMENT_PF = 0.05
PORT_LOAD_PF = 0.01
INPUT_SLEW_NS = 0.1


def stage_net(stage, stages):
    return "out" if stage == stages - 1 else f"n{stage}"


def write_verilog(stages, out):
    out.write(f"// written by benches/chain.py with {stages} stages\n")
    out.write("module chain (in, out);\n  input in;\n  output out;\n")
    for stage in range(stages - 1):
        out.write(f"  wire n{stage};\n")
    previous = "in"
    for stage in range(stages):
        net = stage_net(stage, stages)
        out.write(f"  sg13g2_inv_4 u{stage} (.A({previous}), .Y({net}));\n")
        previous = net
    out.write("endmodule\n")


def write_spef(stages, out):
    out.write(f"// written by benches/chain.py with {stages} stages\n")
    out.write('*SPEF "IEEE 1481-1998"\n*DESIGN "chain"\n*DATE ""\n*VENDOR "hopdelay"\n'
              '*PROGRAM "benches/chain.py"\n*VERSION "1"\n*DESIGN_FLOW "PIN_CAP NONE"\n'
              "*DIVIDER /\n*DELIMITER :\n*BUS_DELIMITER [ ]\n"
              "*T_UNIT 1 NS\n*C_UNIT 1 PF\n*R_UNIT 1 OHM\n*L_UNIT 1 HENRY\n\n"
              "*PORTS\nin I\nout O\n")
    total = SEGMENTS * SEGMENT_PF
    for stage in range(stages):
        net = stage_net(stage, stages)
        driver = f"u{stage}:Y"
        load = "out" if net == "out" else f"u{stage + 1}:A"
        nodes = [driver] + [f"{net}:{k}" for k in range(1, SEGMENTS)] + [load]
        out.write(f"\n*D_NET {net} {total:g}\n*CONN\n")
        out.write(f"*I {driver} O *D sg13g2_inv_4\n")
        out.write("*P out O\n" if net == "out" else f"*I {load} I\n")

        # pi segments: half a segment's capacitance at each end of the line
        out.write("*CAP\n")
        for k, node in enumerate(nodes):
            share = 0.5 if k in (0, SEGMENTS) else 1.0
            out.write(f"{k + 1} {node} {share * SEGMENT_PF:g}\n")
        out.write("*RES\n")
        for k in range(SEGMENTS):
            out.write(f"{k + 1} {nodes[k]} {nodes[k + 1]} {SEGMENT_OHMS}\n")
        out.write("*END\n")


def write_sdc(stages, out):
    out.write(f"# written by benches/chain.py with {stages} stages\n")
    out.write(f"set_input_transition {INPUT_SLEW_NS} [get_ports in]\n")
    out.write(f"set_load {PORT_LOAD_PF} [get_ports out]\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("stages", type=int, help="number of sg13g2_inv_4 stages, at least 1")
    parser.add_argument("folder", help="folder for design.v, design.spef and design.sdc")
    args = parser.parse_args()
    if args.stages < 1:
        sys.exit(f"chain.py: {args.stages} stages; at least 1 is needed")
    os.makedirs(args.folder, exist_ok=True)
    for name, writer in (("design.v", write_verilog), ("design.spef", write_spef), ("design.sdc", write_sdc)):
        with open(os.path.join(args.folder, name), "w") as out:
            writer(args.stages, out)


if __name__ == "__main__":
    main()
