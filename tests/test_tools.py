"""Tool runner tests"""

from __future__ import annotations

import shutil

import pytest

from wearpath import interrupts, tools


def test_tool_endings():
    print("name a signal and an exit code", flush=True)
    assert tools.ending(tools.ToolRun("yosys", "", -11)) == "yosys ended by signal SIGSEGV"
    run = tools.ToolRun("yosys", "ok\nERROR: ABC failed with status B\n", 1)
    assert tools.ending(run) == "yosys ended with exit code 1, after: ERROR: ABC failed with status B"
    assert tools.ending(tools.ToolRun("sta", "", 3)) == "sta ended with exit code 3, with no error line"
    assert tools.ending(tools.ToolRun("sta", "", 0)) is None


def test_complaints_name_each_warning_and_error():
    print("name the warning and error lines of a run, and no other", flush=True)
    output = "linked p2\nWarning 624: x.tcl line 1, deprecated.\nError: no pin u9/A\nwarning in lower case\n"
    assert tools.complaints(tools.ToolRun("sta", output, 0)) == [
        "sta warned: Warning 624: x.tcl line 1, deprecated.",
        "sta error: Error: no pin u9/A",
    ]
    assert tools.complaints(tools.ToolRun("sta", "", 0)) == []


@pytest.mark.parametrize("text", ["a{b", "a}b", "a\\b", 'a"b', "a\nb"])
def test_quoting_refuses_unsafe_paths(text):
    print(f"refuse {text!r} as a Tcl and a Yosys word", flush=True)
    with pytest.raises(ValueError):
        tools.tcl_word(text)
    with pytest.raises(ValueError):
        tools.quoted(text)


def test_run_sta_logs_the_output_and_forgets_the_child(tmp_path):
    sta = shutil.which("sta")
    assert sta, "sta is not on PATH"
    script = tmp_path / "hello.tcl"
    script.write_text('puts "hello from sta"\n')

    # Run OpenSTA and read its log
    print("run sta on a one-line script", flush=True)
    run = tools.run_sta(script, tmp_path / "hello.log", tmp_path, sta)
    print(f"  exit {run.returncode}, output {run.output!r}", flush=True)
    assert run.tool == "sta"
    assert run.returncode == 0
    assert "hello from sta" in (tmp_path / "hello.log").read_text()
    assert not interrupts.CHILDREN.live
