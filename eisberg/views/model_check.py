"""Checks of the behavioural models against iverilog runs, the pattern bench's reads and the DAC table."""
import re
import shutil
import subprocess
from pathlib import Path

# A read differential smaller than this decides nothing
DECIDED_MV = 100

# The model's output may lie this far from the transistor-level DAC, in LSB
DAC_TOLERANCE_LSB = 0.5

BENCH_READ = re.compile(r"^pattern sense (first|retained) (\d+) (\d+) (\S+)\s*$")
MODEL_READ = re.compile(r"^read (\S+) (\d+) (\d+) ([01x])\s*$")
MODEL_OUTPUT = re.compile(r"^dac (\d+) ([01]) (-?\d+) ([01xz])\s*$")
TABLE_ROW = re.compile(r"^([a-z]{2}_m?\d+_\dv\d\d)\s+(\S+)\s+\S+\s+\S+\s+\S+\s+\S+\s*$")
HEADER_LINE = re.compile(r"^=+(\s+=+){5}\s*$")


class ModelCheckError(Exception):
    """A run or an input that cannot be judged."""


def ports(path):
    """The ports of the module in a generated Verilog file, in order."""
    text = Path(path).read_text()
    found = re.search(r"^module (\w+) \(([^)]*)\);", text, re.MULTILINE)
    if not found:
        raise ModelCheckError(f"{path}: no module header")
    return found.group(1), [port.strip() for port in found.group(2).split(",")]


def array_instance(module, module_ports):
    """The testbench's line that places an array as dut, each line on its bench vector."""
    nets = {"VDD": "vdd", "VSS": "vss", "VPW": "vpw", "VNW": "vnw"}
    connections = []
    for port in module_ports:
        line = re.fullmatch(r"(WL|BLB|BL)(\d+)", port)
        if line:
            connections.append(f".{port}({line.group(1).lower()}[{line.group(2)}])")
        elif port in nets:
            connections.append(f".{port}({nets[port]})")
        else:
            raise ModelCheckError(f"{module}: port {port} has no bench net")
    return f"{module} dut ({', '.join(connections)});\n"


def simulate(sources, top, folder, defines=(), plusargs=(), includes=()):
    """The printed lines of one iverilog run. The bench ends itself after a fixed count of steps."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ModelCheckError(f"{tool} is not installed")
    compiled = folder / f"{top}.vvp"
    command = ["iverilog", "-g2005", "-s", top, "-o", str(compiled)]
    command += [f"-D{define}" for define in defines] + [f"-I{folder}" for folder in includes]
    result = subprocess.run(command + [str(source) for source in sources], capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelCheckError(f"iverilog failed:\n{result.stderr.strip()}")
    result = subprocess.run(["vvp", "-n", str(compiled)] + [f"+{plusarg}" for plusarg in plusargs],
                            capture_output=True, text=True)
    if result.returncode != 0 or "$finish" not in result.stdout + result.stderr:
        raise ModelCheckError(f"vvp did not finish:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return result.stdout.splitlines()


def model_reads(lines):
    """{(name, row, column): "0", "1" or "x"} from a bench's read lines. Other lines are left alone."""
    reads = {}
    for line in lines:
        if not line.startswith("read "):
            continue
        found = MODEL_READ.match(line)
        if not found:
            raise ModelCheckError(f"unreadable line '{line}'")
        key = (found.group(1), int(found.group(2)), int(found.group(3)))
        if key in reads:
            raise ModelCheckError(f"read {key} printed twice")
        reads[key] = found.group(4)
    return reads


def bench_reads(path):
    """{(pass, row, column): "0" or "1"} of the pattern bench's sense lines kept in a case file.

    A differential under DECIDED_MV, an unreadable line or a read printed twice fails.
    """
    path = Path(path)
    if not path.is_file():
        raise ModelCheckError(f"{path}: no such file")
    reads = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        found = BENCH_READ.match(line)
        if not found:
            raise ModelCheckError(f"{path}:{number}: unreadable line '{line}'")
        try:
            differential = float(found.group(4))
        except ValueError:
            raise ModelCheckError(f"{path}:{number}: '{found.group(4)}' is not a number") from None
        if abs(differential) * 1e3 < DECIDED_MV:
            raise ModelCheckError(f"{path}:{number}: a differential of {differential * 1e3:.1f} mV decides nothing")
        key = (found.group(1), int(found.group(2)), int(found.group(3)))
        if key in reads:
            raise ModelCheckError(f"{path}:{number}: read {key} printed twice")
        reads[key] = "1" if differential > 0 else "0"
    if not reads:
        raise ModelCheckError(f"{path}: no reads")
    return reads


def compare_reads(model, bench):
    """Problems of the model's reads against the bench's, as printable lines, every read of either side."""
    problems = []
    for key in sorted(set(model) | set(bench)):
        if key not in model:
            problems.append(f"read {key}: the model printed none")
        elif key not in bench:
            problems.append(f"read {key}: the bench has none")
        elif model[key] != bench[key]:
            problems.append(f"read {key}: the model read {model[key]}, the bench {bench[key]}")
    return problems


def dac_outputs(lines):
    """{code: ideal output in V} from the DAC bench's lines. A code whose output is unknown fails."""
    outputs = {}
    for line in lines:
        if not line.startswith("dac "):
            continue
        found = MODEL_OUTPUT.match(line)
        if not found:
            raise ModelCheckError(f"unreadable line '{line}'")
        code = int(found.group(1))
        if found.group(2) != "1":
            raise ModelCheckError(f"code {code}: the model's output is unknown")
        if code in outputs:
            raise ModelCheckError(f"code {code} printed twice")
        outputs[code] = int(found.group(3)) * 1e-9
    return outputs


def dac_errors(path):
    """{corner: largest loaded error in mV} from the DAC table's rows."""
    path = Path(path)
    if not path.is_file():
        raise ModelCheckError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    rules = [number for number, line in enumerate(lines) if HEADER_LINE.match(line)]
    if len(rules) != 3:
        raise ModelCheckError(f"{path}: no table of six columns")
    errors = {}
    for number in range(rules[1] + 1, rules[2]):
        found = TABLE_ROW.match(lines[number])
        if not found:
            raise ModelCheckError(f"{path}:{number + 1}: unreadable row '{lines[number]}'")
        try:
            errors[found.group(1)] = float(found.group(2))
        except ValueError:
            raise ModelCheckError(f"{path}:{number + 1}: '{found.group(2)}' is not a number") from None
    if not errors:
        raise ModelCheckError(f"{path}: the table has no rows")
    return errors


def compare_dac(outputs, errors, vneg, bits):
    """Problems of the model's output at every code against the loaded DAC, as printable lines.

    The transistor-level output lies within the table's error of the ideal tap, so the model lies
    within DAC_TOLERANCE_LSB of it wherever its distance from the ideal plus that error does.
    """
    steps = 2 ** bits - 1
    lsb = abs(vneg) / steps
    problems = []
    for code in range(steps + 1):
        if code not in outputs:
            problems.append(f"code {code}: the model gave no output")
            continue
        ideal = -code * abs(vneg) / steps
        for corner, error_mv in errors.items():
            distance = (abs(outputs[code] - ideal) + error_mv * 1e-3) / lsb
            if distance > DAC_TOLERANCE_LSB:
                problems.append(f"code {code} at {corner}: the model's {outputs[code]:.4f} V lies up to "
                                f"{distance:.3f} LSB from the DAC, over {DAC_TOLERANCE_LSB} LSB")
    return problems
