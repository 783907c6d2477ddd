# model: step_fit fitted a loop past the sampled-loop limit

What failed: `model.loop.step_fit` on a linear loop of the tests with fN 30 MHz and ζ 2.2 (limit
sum 2πζx + π²x² = 1.80, x = fN/fref = 0.12) returned ζ 0.19 and fN 27.9 MHz with no error; at
fN 12.5 MHz and ζ 3.5 (sum 1.12), at fN 40 MHz and ζ 1.0 (1.26) and at fN 25 MHz and ζ 1.5
(1.04) it stopped with numpy's "SVD did not converge in Linear Least Squares" (scratch script on
the model of commit 77cca78, 2026-12-21). The design review, section Review of the corners
landing, K9, found the same at a sum of 2.34.

Cause: past the limit the sampled loop's error grows or rings from cycle to cycle; the type-II
recurrence that step_fit fits has no parameters for that, and Gauss-Newton walks off or
overflows.

Fix: step_fit takes the closed form at the operating point first (injecting where the step
reaches past t_win with fl_en) and raises ValueError naming the limit sum and the limit
2πζx + π²x² < 1 when the sum is at least 1. Test: model/tests/test_loop.py,
test_step_fit_refuses_a_loop_past_the_sampled_limit (sum 1.80 and 1.12 refused, 0.94 still
fitted within 10 % of ζ). The model bench calls step_fit on plain loops only (N = 8 and 16 at
the lock level), whose sums lie below the injecting ones, 0.45..0.68 at N = 16 in sign-off run
S4; no bench calls it on an injecting loop.
