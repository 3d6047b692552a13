#!/bin/sh
# Stands in for an external tool on the PATH of the tests whose label runs none (CMakeLists.txt
# ebcml_label): a test that runs the tool fails here instead of timing under the wrong label. Exit
# 127 is the shell's "command not found", which ebcml reports as "<tool> not found on PATH".
echo "$0: a test labelled to run no $(basename "$0") ran it: give it the label sim (ngspice) or tool in CMakeLists.txt" >&2
exit 127
