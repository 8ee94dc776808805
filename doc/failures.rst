.. ----------------------------------------------------------------------------
.. failures.rst  design failures met on the way, with cause and fix
.. ----------------------------------------------------------------------------

=================
Design failures
=================

Each entry gives what failed, its cause and its fix, in the order met.

1. Wake-up held back by VCM
===========================

The first whole-circuit ``wake`` run at tt read wake_us = 2.87 us against the
2 us row, although the first live code came at 1.11 us. VCM settled last. Its
divider legs were 0.35 um x 119 um of res_high_po, and in power-down the cut
lower leg leaves VCM at VREFP, so it fell from 1.3 V with a time constant of
several hundred nanoseconds. The legs were made 30 kohm (13 uA from the
references).

2. VCM kicked by the top-plate resets
=====================================

With the faster divider, wake_us still read 2.61 us at tt. VCM dipped by up to
14 mV (1.6%) for about 3 ns at top-plate resets late in the run, with only
3.3 pF on the node. 7.3 pF of MIM decoupling was added in bias_gen.

3. Quantizer bench syntax
=========================

The quantizer bench stopped in ngspice's control block, where ``>`` and ``!=``
are output redirection and not comparisons. The bench uses ``gt`` and ``ne``.
