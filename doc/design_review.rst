..
   ==============================================================================
   design_review.rst    findings of the plan reviews and their coverage
   ==============================================================================

==============================
AGC channel plan review record
==============================

1. Scope
========

The channel plan was read against the requirements by reviewers who had no part
in it. Each finding below was shown with a failing case worked by hand from the
SKY130 model cards. Nothing was simulated at review time. The plan was then fixed,
and each row names the bench or run that now covers it and what that run gave.
Results name the run and corner, and every figure is from the schematic unless
said otherwise.

2. First review
===============

The first review produced nine findings, listed in the following table.

RESULTS_FIRST

3. Second review
================

A second reading of the plan raised two cases about the step response. They are
listed in the following table.

RESULTS_SECOND
