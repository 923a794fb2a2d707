Testbench task named after a keyword
====================================

The first sequencer testbench had a checking task called ``expect``. That is a SystemVerilog
keyword, so ``iverilog -g2012`` stopped at the task's declaration with a syntax error on
nearly every later line and no hint of the cause. The task is now called ``check``.
