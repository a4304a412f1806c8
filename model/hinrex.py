"""Hinrex behavioural model"""
import numpy as np
from scipy.linalg import expm

K_B = 1.380649e-23
GAMMA = 2 / np.pi ** 2          # 25% quadrature mixer
FOLD_DB = 10 * np.log10(np.pi ** 2 / 8)   # harmonic folding, 0.91 dB


# ---- N-path first stage (method, section III-D)

def Z_sh(Z_s, f_lo):
    """eq. 26: harmonic shunt impedance; Z_s(f) = Z_RF(f) + R_sw, called at odd multiples of f_lo"""
    y = 0j
    for i in range(3, 4001, 4):         # 3, 7, 11 ...: folded as images
        y += 1 / (i ** 2 * np.conj(Z_s(i * f_lo)))
    for i in range(5, 4001, 4):         # 5, 9, 13 ...
        y += 1 / (i ** 2 * Z_s(i * f_lo))
    return 1 / y


def G_RF(g_m, Z_RF, R_sw, Zsh, R_BB):
    """eq. 21"""
    num = g_m * Z_RF * (R_sw * Zsh + 2 * GAMMA * R_BB * (R_sw + Zsh))
    return num / (2 * GAMMA * R_BB * (Z_RF + R_sw + Zsh) + Zsh * (R_sw + Z_RF))


def G_BB(g_m, Z_RF, R_sw, Zsh, R_BB):
    """eq. 22"""
    num = np.pi / np.sqrt(2) * GAMMA * R_BB * Z_RF * Zsh * g_m
    return num / (2 * GAMMA * R_BB * (Z_RF + R_sw + Zsh) + Zsh * (Z_RF + R_sw))


def G_FB(g_m_FB, Z_RF, R_sw, R_BB):
    """eq. 23"""
    return 4 * g_m_FB * R_BB * (Z_RF + R_sw) / (R_BB + 2 * Z_RF + 2 * R_sw)


def omega_p(C_BB, R_BB, Z_RF, R_sw, Zsh):
    """eq. 24"""
    num = 2 * GAMMA * R_BB * (Z_RF + R_sw + Zsh) + Zsh * (Z_RF + R_sw)
    return num / (C_BB * R_BB * Zsh * (Z_RF + R_sw))


def omega_z(C_BB, R_BB, R_sw, Zsh):
    """eq. 25"""
    return (R_sw * Zsh + 2 * R_BB * GAMMA * (R_sw + Zsh)) / (C_BB * R_BB * R_sw * Zsh)


def C_BB_for(g_m, G_1, omega_bw, Z_RF, R_sw):
    """eq. 27"""
    return g_m / (G_1 * omega_bw) * np.sqrt(2) / np.pi * Z_RF / (Z_RF + R_sw)


def g_m_FB_for(C_BB, omega_bw, Z_RF, R_sw, Zsh, R_BB):
    """eq. 28"""
    return (C_BB * omega_bw / 2 - GAMMA * (Z_RF + R_sw + Zsh) / (Zsh * (Z_RF + R_sw))
            - 1 / (2 * np.sqrt(2) * R_BB))


def R_sw_max(g_m, G_blocker, Z_RF):
    """eq. 29"""
    return 1 / (g_m / G_blocker - 1 / Z_RF)


# ---- noise split (section III-C)

def F_k_max(F_k_input, k, G_prev, f_prev, f_bw):
    """eq. 19: G_prev power gains, f_prev pole frequencies of stages 1..k-1"""
    shaping = np.prod([G * (f / f_bw) ** 2 for G, f in zip(G_prev, f_prev)])
    return 1 + F_k_input * (2 * (k - 1) + 2) / (2 * (k - 1) + 1) * shaping


def g_m_min(eta, R_s, F_k):
    """eq. 20"""
    return eta / (R_s * (F_k - 1))


def F_of_g_m(eta, R_s, g_m):
    """eq. 20 solved for F"""
    return 1 + eta / (R_s * g_m)


def nf_db(F):
    """DSB noise figure with the harmonic-folding term"""
    return 10 * np.log10(F) + FOLD_DB


# ---- errors

def image_rejection_db(eps, phi):
    """I/Q gain error eps (ratio - 1) and phase error phi (rad)"""
    g = 1 + eps
    return 10 * np.log10((1 + 2 * g * np.cos(phi) + g ** 2) / (1 - 2 * g * np.cos(phi) + g ** 2))


def quantizer_gain(v, y):
    """least-squares gain from quantizer input v to output y"""
    return float(np.dot(v, y) / np.dot(v, v))


def dac_levels(I_unit, sigma_rel=0.0, seed=1):
    """8 levels, per side, of a push-pull unary DAC: (2k - 7) units, unit mismatch sigma_rel"""
    rng = np.random.default_rng(seed)
    u = I_unit * (1 + sigma_rel * rng.standard_normal(7))
    return np.array([u[:k].sum() - u[k:].sum() for k in range(8)])


def zoh_delay(s, T_s, t_q):
    """eq. 12 with G_Q = 1"""
    return (1 - np.exp(-s * T_s)) / (s * T_s) * np.exp(-s * t_q)


# ---- the macro's first stage and loop, baseband (complex envelope of I + jQ)

class Stage:
    """First stage and loop of one receiver, from the blocks' figures (SI units).

    g_RF: Norton current per EMF at flo; Z_RF: RF node alone (callable of f); R_sw; C_M, G_M: node-M
    capacitance and conductance a net; gm2 a side; C_2, G_2: integrator 2 a side; b1, b2: DAC levels a
    side (8 codes); delta: quantizer step (differential); T_s; t_q: code delay."""

    def __init__(self, f_lo, g_RF, Z_RF, R_sw, C_M, G_M, gm2, C_2, G_2, b1, b2,
                 delta=0.2 / 7, T_s=2.5e-9, t_q=0.5e-9):
        self.f_lo, self.g_RF, self.Z_RF, self.R_sw = f_lo, g_RF, Z_RF, R_sw
        self.C_M, self.G_M, self.gm2, self.C_2, self.G_2 = C_M, G_M, gm2, C_2, G_2
        self.b1 = np.asarray(b1, float) - np.mean(b1)
        self.b2 = np.asarray(b2, float) - np.mean(b2)
        self.delta, self.T_s, self.t_q = delta, T_s, t_q
        Zrf = Z_RF(f_lo)
        self.Zsh = Z_sh(lambda f: Z_RF(f) + R_sw, f_lo)
        # the method's C_BB and R_BB are the two nets of a path together (doc/blocks/model.md)
        self.C_BB = 2 * C_M
        self.R_BB = 1 / (2 * G_M) if G_M > 0 else 1e12
        self.G_BB = G_BB(g_RF, Zrf, R_sw, self.Zsh, self.R_BB)
        self.w_p = omega_p(self.C_BB, self.R_BB, Zrf, R_sw, self.Zsh)
        # node M a net: C_M v' = -Y v + Y G_BB e - i_b1 (complex w_p: I-Q coupling of a reactive Z_RF)
        self.Y = self.w_p * C_M
        self.I_u1 = (self.b1[7] - self.b1[0]) / 14
        self.I_u2 = (self.b2[7] - self.b2[0]) / 14
        self.g_FB = gm2 * self.I_u1 / self.I_u2

    def T0(self):
        """first-stage loop gain in band, b1 adding: G_BB/G_1 - 1"""
        return -self.g_FB / self.Y.real

    def gain_linear(self, f_bb):
        """EMF to differential node M at f_bb, loop linear (quantizer gain 1, ZOH and delay)"""
        s = 2j * np.pi * f_bb
        a = 4 / self.delta * zoh_delay(s, self.T_s, self.t_q)          # code per volt a side
        L = self.I_u2 * a / (s * self.C_2 + self.G_2 + self.I_u2 * a)
        v = self.Y * self.G_BB / (s * self.C_M + self.Y - self.g_FB * L)
        return 2 * abs(v)

    def simulate(self, tones, n, seed=1, noise_psd=0.0, m=20, b1_on=True):
        """Closed loop in time: tones = [(EMF peak, f_bb)], n quantizer periods, m steps a period.
        Returns node M (a net, complex I + jQ, at the sampling instants) and the codes (I, Q)."""
        h = self.T_s / m
        d = int(round(self.t_q / h))
        C, C2 = self.C_M, self.C_2
        a = -self.Y / C
        # states vI vQ oI oQ; inputs eI eQ, b1 I Q, b2 I Q
        A = np.array([[a.real, -a.imag, 0, 0], [a.imag, a.real, 0, 0],
                      [-self.gm2 / C2, 0, -self.G_2 / C2, 0], [0, -self.gm2 / C2, 0, -self.G_2 / C2]])
        yg = self.Y * self.G_BB / C
        B = np.zeros((4, 6))
        B[0:2, 0:2] = [[yg.real, -yg.imag], [yg.imag, yg.real]]
        B[0, 2] = B[1, 3] = -1 / C if b1_on else 0.0
        B[2, 4] = B[3, 5] = -1 / C2
        Mx = expm(np.block([[A, B], [np.zeros((6, 10))]]) * h)
        Ph, Gh = Mx[:4, :4], Mx[:4, 4:]
        # per period: input part over all m steps, DAC part before and after the code edge
        Pw = [np.linalg.matrix_power(Ph, m - 1 - j) for j in range(m)]
        Ke = np.array([Pw[j] @ Gh[:, 0:2] for j in range(m)])
        Kd = Gh[:, 2:6]
        G_old = sum(Pw[j] for j in range(d)) @ Kd
        G_new = sum(Pw[j] for j in range(d, m)) @ Kd
        P_T = np.linalg.matrix_power(Ph, m)
        t = (np.arange(n)[:, None] + (np.arange(m)[None, :] + 0.5) / m) * self.T_s
        e = np.zeros((n, m), complex)
        for amp, f in tones:
            e += amp * np.exp(2j * np.pi * f * t)
        if noise_psd > 0:
            rng = np.random.default_rng(seed)
            sig = np.sqrt(noise_psd / h)
            e += sig * (rng.standard_normal((n, m)) + 1j * rng.standard_normal((n, m)))
        w = np.einsum('jab,njb->na', Ke, np.stack([e.real, e.imag], axis=2))
        thr = (np.arange(1, 8) - 4) * self.delta
        x = np.zeros(4)
        k_old = np.array([4, 4])
        vm = np.zeros(n, complex)
        codes = np.zeros((n, 2), int)
        for i in range(n):
            vm[i] = x[0] + 1j * x[1]
            k = np.array([np.sum(2 * x[2] > thr), np.sum(2 * x[3] > thr)])
            codes[i] = k
            u_old = np.array([self.b1[k_old[0]], self.b1[k_old[1]], self.b2[k_old[0]], self.b2[k_old[1]]])
            u_new = np.array([self.b1[k[0]], self.b1[k[1]], self.b2[k[0]], self.b2[k[1]]])
            x = P_T @ x + G_old @ u_old + G_new @ u_new + w[i]
            if not np.all(np.isfinite(x)) or abs(x[0]) > 10:
                raise FloatingPointError("loop diverged")
            k_old = k
        return vm, codes

    def gain_db(self, emf, f_bb=5e6, f_blk=100e6, n_settle=2000, n_win=800):
        """the gain row's figure: -35 dBm tones at +5 and +100 MHz, weaker of I and Q (node M)"""
        vm, _ = self.simulate([(emf, f_bb), (emf, f_blk)], n_settle + n_win)
        t = np.arange(n_settle, n_settle + n_win) * self.T_s
        out = []
        for v in (vm[n_settle:].real, vm[n_settle:].imag):
            amp = 2 * abs(np.mean(v * np.exp(-2j * np.pi * f_bb * t)))
            out.append(20 * np.log10(2 * amp / emf))
        return min(out)

    def stable(self, n=4000):
        """first stage's net conductance positive (T0 > -1), and the loop off its rails at a small tone"""
        if self.T0() <= -1:
            return False
        try:
            _, codes = self.simulate([(1e-4, 5e6)], n)
        except FloatingPointError:
            return False
        rails = np.mean((codes[n // 2:] == 0) | (codes[n // 2:] == 7))
        return bool(rails < 0.5)

    def full_scale_emf(self):
        """EMF peak that asks for the whole b2 range in band"""
        v_net = 7 * self.I_u2 / self.gm2
        return 2 * v_net / self.gain_linear(1e6)

    def sndr_db(self, emf, f_in=2.5e6, n=2 ** 14, n_settle=1024, bw=10e6, noise_psd=0.0, seed=1):
        """SNDR of the I code in bw: one tone, Blackman-Harris window"""
        f_bin = 1 / (n * self.T_s)
        f_in = round(f_in / f_bin) * f_bin
        _, codes = self.simulate([(emf, f_in)], n + n_settle, seed=seed, noise_psd=noise_psd)
        return sndr_of(2.0 * codes[n_settle:, 0] - 7, f_in, self.T_s, bw)


def sndr_of(y, f_in, T_s, bw):
    """SNDR (dB) of a coherent tone in y within 0..bw"""
    n = len(y)
    win = np.blackman(n)
    spec = np.abs(np.fft.rfft((y - np.mean(y)) * win)) ** 2
    f = np.fft.rfftfreq(n, T_s)
    kb = int(np.floor(bw / f[1]))
    ks = int(round(f_in / f[1]))
    sig = spec[ks - 3:ks + 4].sum()
    band = spec[4:kb + 1].sum()
    return 10 * np.log10(sig / (band - sig))


def first_order_sqnr_db(osr, n=2 ** 15, seed=1):
    """ideal first-order loop (discrete integrator, 3-bit mid-rise quantizer, one LSB of seeded
    dither to whiten its noise): SQNR of a half-scale tone in 0..f_s/(2 osr)"""
    n_settle = 256
    f_in = round(0.25 / osr * n) / n
    x = 0.5 * np.sin(2 * np.pi * f_in * np.arange(n + n_settle))
    dith = np.random.default_rng(seed).uniform(-2 / 7, 2 / 7, n + n_settle)
    u, y = 0.0, np.zeros(n + n_settle)
    for i in range(n + n_settle):
        y[i] = np.clip(2 * np.floor((u + dith[i]) * 3.5) + 1, -7, 7) / 7
        u += x[i] - y[i]
    return sndr_of(y[n_settle:], f_in, 1.0, 0.5 / osr)


def peak_sndr_db(stage, noise_psd, levels_db=np.arange(-30, 1.6, 1.5), n=2 ** 14):
    """peak SNDR over input levels (dB of the in-band full scale); unstable levels count as none"""
    fs = stage.full_scale_emf()
    best, at = -np.inf, None
    for lv in levels_db:
        try:
            s = stage.sndr_db(fs * 10 ** (lv / 20), n=n, noise_psd=noise_psd)
        except FloatingPointError:
            continue
        if s > best:
            best, at = s, lv
    return best, at


def emf_noise_psd(F, R_s=50.0, T=300.0):
    """EMF-referred noise of a receiver of noise factor F, one-sided, per quadrature component"""
    return 4 * K_B * T * R_s * F
