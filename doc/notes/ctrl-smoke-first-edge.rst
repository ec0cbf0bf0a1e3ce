Smoke deck timed an enable that did not move
============================================

The first ``cosim_smoke.sp`` timed the clock to output delay on ``en_b0`` at the first
step, preset 37 to 38. The enables are 0 in reset and ``en_b0`` is 0 for code 38, so
the first edge of ``en_b0`` came four steps later and the deck printed 67 ns and
failed. The deck now times ``en_s1``, which rises at the first step. With the d_cosim
view, ``make -f mk/ctrl.mk cosim-smoke`` then printed ``ck_to_enable_ns = 0.31184``.
