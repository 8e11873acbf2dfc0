#!/usr/bin/env python3
import glob
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TOP = "coptra_ctrl"
ADDRESSES = 16
INDEX_ADDRESS = 14
DATA_ADDRESS = 15
INDEXES = 256
RESET_CYCLES = 4
SETTLE_CYCLES = 8

PORT = re.compile(r"^(input|output)\s+(?:logic|wire|reg)?\s*(?:\[(\d+)\s*:\s*(\d+)\])?\s*(\w+)\s*,?$")


def sources(root):
    files = sorted(glob.glob(os.path.join(root, "rtl", "*.sv")))
    packages = [path for path in files if path.endswith("_pkg.sv")]
    return packages + [path for path in files if path not in packages]


def ports(path):
    """(direction, width, name) of every port in the top's ANSI header."""
    text = open(path).read()
    text = re.sub(r"//[^\n]*", "", text)
    header = re.search(rf"\bmodule\s+{TOP}\s*(?:#\s*\(.*?\)\s*)?\((.*?)\);", text, re.S)
    if not header:
        raise SystemExit(f"no module {TOP} header in {path}")
    found = []
    for line in header.group(1).split("\n"):
        line = line.strip()
        if not line:
            continue
        match = PORT.match(line)
        if not match:
            raise SystemExit(f"port line not understood: {line!r}")
        direction, high, low, name = match.groups()
        width = abs(int(high) - int(low)) + 1 if high is not None else 1
        found.append((direction, width, name))
    if not any(direction == "output" for direction, _, _ in found):
        raise SystemExit(f"no outputs found on {TOP}")
    return found


def testbench(port_list):
    names = {name for _, _, name in port_list}
    for needed in ("clk_ref", "rst_n", "reg_addr", "reg_wdata", "reg_we", "reg_rdata"):
        if needed not in names:
            raise SystemExit(f"{TOP} has no port {needed}")

    lines = ["`timescale 1ns / 1ps", "", "module reset_tb;", ""]
    for _, width, name in port_list:
        lines.append(f"    logic [{width - 1}:0] {name};" if width > 1 else f"    logic {name};")
    lines += ["", f"    {TOP} dut (.*);", "", "    integer unknown;", "    integer unknown_in_reset;",
              "    integer address;", "    integer index;", ""]

    # known inputs throughout, the feedback clock running beside the reference
    lines.append("    initial begin")
    for direction, width, name in port_list:
        if direction == "input" and name != "rst_n":
            lines.append(f"        {name} = '0;")
    lines += [
        "        rst_n = 1'b0;",
        "        unknown = 0;",
        "        unknown_in_reset = 0;",
        "    end",
        "",
        "    always #2 clk_ref = ~clk_ref;",
    ]
    if "fb_clk" in names:
        lines.append("    always #2.1 fb_clk = ~fb_clk;")

    lines += [
        "",
        "    task count(input logic [1023:0] value, input integer width);",
        "        for (int i = 0; i < width; i++)",
        "            if (value[i] !== 1'b0 && value[i] !== 1'b1)",
        "                unknown = unknown + 1;",
        "    endtask",
        "",
    ]
    rdata_width = next(width for _, width, name in port_list if name == "reg_rdata")
    # every output, and the read data at every address, after each reference edge
    # of reset and once reset has been released
    lines += ["    task sample;"]
    for direction, width, name in port_list:
        if direction == "output" and name != "reg_rdata":
            lines.append(f"        count({name}, {width});")
    lines += [
        f"        for (address = 0; address < {ADDRESSES}; address++) begin",
        "            reg_addr = address;",
        "            #0.1;",
        f"            count(reg_rdata, {rdata_width});",
        "        end",
        "        reg_addr = '0;",
        "    endtask",
        "",
        "    initial begin",
        f"        repeat ({RESET_CYCLES}) begin",
        "            @(posedge clk_ref);",
        "            #0.5 sample();",
        "        end",
        "        unknown_in_reset = unknown;",
        "        rst_n = 1'b1;",
        f"        repeat ({SETTLE_CYCLES}) @(posedge clk_ref);",
        "        #1 sample();",
        "",
        "        // words behind the data register, one index at a time",
        f"        for (index = 0; index < {INDEXES}; index++) begin",
        "            @(negedge clk_ref);",
        f"            reg_addr = {INDEX_ADDRESS};",
        "            reg_wdata = index;",
        "            reg_we = 1'b1;",
        "            @(negedge clk_ref);",
        "            reg_we = 1'b0;",
        f"            reg_addr = {DATA_ADDRESS};",
        "            #0.1;",
        f"            count(reg_rdata, {rdata_width});",
        "        end",
        '        $display("unknown_in_reset = %0d", unknown_in_reset);',
        '        $display("unknown_outputs = %0d", unknown);',
        "        $finish;",
        "    end",
        "",
        "endmodule",
    ]
    return "\n".join(lines) + "\n"


def unknown_outputs(root, folder):
    """Compile the RTL under root with a reset testbench; return the unknown output bits, and those during reset.

    The first count sums the samples during reset and after it.
    """
    os.makedirs(folder, exist_ok=True)
    files = sources(root)
    top_file = os.path.join(root, "rtl", f"{TOP}.sv")
    if top_file not in files:
        raise SystemExit(f"missing {top_file}")
    bench = os.path.join(folder, "reset_tb.sv")
    with open(bench, "w") as handle:
        handle.write(testbench(ports(top_file)))

    image = os.path.join(folder, "reset_tb.vvp")
    compiled = subprocess.run(["iverilog", "-g2012", "-s", "reset_tb", "-o", image, *files, bench],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        sys.stderr.write(compiled.stdout + compiled.stderr)
        raise SystemExit("iverilog failed")

    ran = subprocess.run(["vvp", "-n", image], capture_output=True, text=True, timeout=120)
    with open(os.path.join(folder, "reset.log"), "w") as handle:
        handle.write(ran.stdout + ran.stderr)
    values = re.findall(r"^unknown_outputs = (\d+)$", ran.stdout, re.M)
    during = re.findall(r"^unknown_in_reset = (\d+)$", ran.stdout, re.M)
    if ran.returncode != 0 or len(values) != 1 or len(during) != 1:
        sys.stderr.write(ran.stdout + ran.stderr)
        raise SystemExit("reset run gave no count")
    return int(values[0]), int(during[0])


def main():
    folder = os.path.join(os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "runs"), "reset")
    total, during = unknown_outputs(ROOT, folder)
    print(f"unknown_in_reset = {during}")
    print(f"unknown_outputs = {total}")


if __name__ == "__main__":
    main()
