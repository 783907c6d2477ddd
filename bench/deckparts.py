"""Deck pieces shared by the loop benches: the REF drive and the lock-detect stand-in."""

KCUT = 8              # in-window cycles before injection is cut (register default)
LOCK_COUNT = 32       # consecutive in-window cycles for lock


def buffer(name, inp, out, nfin=4):
    """Two kit inverters from an ideal source (a real source impedance and real edges)."""
    return ("* %s: kit inverter pair\n"
            "N%sp1 %s_m %s VDD VDD pmos_lvt nfin=%d l=21n\n"
            "N%sn1 %s_m %s 0 0 nmos_lvt nfin=%d l=21n\n"
            "N%sp2 %s %s_m VDD VDD pmos_lvt nfin=%d l=21n\n"
            "N%sn2 %s %s_m 0 0 nmos_lvt nfin=%d l=21n\n"
            "C%s_m %s_m 0 {cwire}\n"
            % (name, name, name, inp, nfin // 2, name, name, inp, nfin // 2,
               name, out, name, nfin, name, out, name, nfin, name, name))


def lock_detect(inw="INW", ref="REF", fl_en="FL_EN", lock="LOCK", sample_delay=1e-9,
                edge="fall", done_after=None, mark_after=None, arm="PFD_EN"):
    """Stand-in of lock_detect (XSPICE; the RTL replaces it): INW sampled sample_delay after
    each REF edge (edge 'fall' or 'rise'); FL_EN rises with arm (the PFD's enable, as the start-up
    sequence arms it, K5) and falls after KCUT consecutive in-window samples, LOCK rises after
    LOCK_COUNT; DONE and MARK rise done_after and mark_after after LOCK."""
    lines = [
        "* ---- stand-in of lock_detect (behavioural, XSPICE; the RTL replaces it) ----",
        "ald_in [%s %s %s] [ld_inw ld_ref ld_arm] ld_adc" % (inw, ref, arm),
    ]
    if edge == "fall":
        lines.append("ald_refn ld_ref ld_refn ld_inv")
        lines.append("ald_clk ld_refn ld_clk ld_dly")
    else:
        lines.append("ald_clk ld_ref ld_clk ld_dly")
    lines.append("ald_zero ld_zero ld_low")
    prev = "ld_inw"
    for k in range(1, LOCK_COUNT + 1):
        lines.append("ald_s%d %s ld_clk null null ld_q%d null ld_dff" % (k, prev, k))
        prev = "ld_q%d" % k
    lines += [
        "ald_cut [%s] ld_cut_set ld_and" % " ".join("ld_q%d" % k for k in range(1, KCUT + 1)),
        "ald_lock [%s] ld_lock_set ld_and" % " ".join(
            "ld_q%d" % k for k in range(1, LOCK_COUNT + 1)),
        "ald_cutl ld_zero ld_zero ld_cut_set null ld_cut ld_fl_en ld_dff",
        "ald_lockl ld_zero ld_zero ld_lock_set null ld_lock null ld_dff",
        "* FL_EN armed with the PFD, cut after KCUT in-window cycles",
        "ald_arm [ld_arm ld_fl_en] ld_fl_arm ld_and",
        "ald_out [ld_fl_arm ld_lock] [%s %s] ld_dac" % (fl_en, lock),
        "* a logic input's load on each flag: an unloaded dac_bridge output stopped a run",
        "Cld_fl %s 0 0.5f" % fl_en,
        "Cld_lock %s 0 0.5f" % lock,
        ".model ld_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)",
        ".model ld_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p)",
        ".model ld_dly d_buffer(rise_delay=%g fall_delay=%g)" % (sample_delay, sample_delay),
        ".model ld_inv d_inverter(rise_delay=1p fall_delay=1p)",
        ".model ld_low d_pulldown(load=0)",
        ".model ld_dff d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)",
        ".model ld_and d_and(rise_delay=1p fall_delay=1p)",
    ]
    for name, after in (("done", done_after), ("mark", mark_after)):
        if after:
            lines += ["ald_%s ld_lock ld_%s ld_w%s" % (name, name, name),
                      "ald_%so [ld_%s] [%s] ld_dac" % (name, name, name.upper()),
                      "Cld_%s %s 0 0.5f" % (name, name.upper()),
                      ".model ld_w%s d_buffer(rise_delay=%g fall_delay=%g)" % (name, after, after)]
    return "\n".join(lines) + "\n"


def held_fl_en(fl_en="FL_EN"):
    """FL_EN held high (injection armed) with no lock detector."""
    return "Vfl_en %s 0 {vdd}\n" % fl_en
