# ----------------------------------------------------------------------------
# converter.py  cycle-by-cycle model of the buck and its controller
# ----------------------------------------------------------------------------
import heapq
from dataclasses import dataclass

import numpy as np
from scipy.linalg import expm

from model import loop

# ----------------------------------------------------------------------------
# State and phases
# ----------------------------------------------------------------------------
# x = [iL, vcap, u3, u1, u2, vc, q_in, v1]
#   iL    inductor current
#   vcap  output capacitor, behind its ESR and ESL
#   u3    across C3 (VOUT - LEAD)
#   u1    across C1 (INTEG - VC)
#   u2    across C2 (FB - VC)
#   vc    error amplifier output
#   q_in  charge taken from VIN through the switch
#   v1    amplifier's first stage, ahead of its second pole
# w = [vin, iload, 1]

IL, VCAP, U3, U1, U2, VC, QIN, V1 = range(8)
STATES = 8
ON, DIODE, IDLE = "on", "diode", "idle"
PHASE_CODE = {IDLE: 0, ON: 1, DIODE: 2}


@dataclass
class Record:
    time: np.ndarray
    vout: np.ndarray
    vc: np.ndarray
    current: np.ndarray
    charge: np.ndarray
    vcap: np.ndarray
    phase: np.ndarray
    clock_rises: list
    clock_falls: list
    wakes: list
    pulses: list
    running: list


class Converter:
    """The converter at one corner, VIN and MODE, stepped in time.

    Between events the circuit is linear in each phase (switch on, diode
    conducting on one segment of its curve, both off), so every step is an
    exact matrix exponential. Events are the clock edges, the PWM and mode
    comparators' crossings after their delays, the switch's delayed edges,
    the inductor current reaching zero and the diode's segment corners.
    """

    def __init__(self, params, vin=None, mode=0, seed=1, step=None, sleep_step=50e-9):
        self.p = params
        self.vin = params.vin if vin is None else vin
        self.mode = mode
        self.random = np.random.default_rng(seed)
        self.period = 1 / params.osc.freq
        self.step = self.period / 200 if step is None else step
        self.sleep_step = sleep_step
        self.ramp_time = self.period - params.osc.clk_high
        self.ramp_slope = (params.ramp.peak - params.ramp.valley) / self.ramp_time

        net = params.network
        self.divider = params.amplifier.vout_balance / (net.r1 + net.r2)
        self.vref = params.amplifier.vout_balance * net.r2 / (net.r1 + net.r2)
        self.floor = params.ramp.vlo + (params.floor.forced if mode else params.floor.auto)
        # two-pole amplifier, unity gain at the measured frequency
        amp = params.amplifier
        self.pole2 = 2 * np.pi * amp.pole2
        unity = 2 * np.pi * amp.gbw * np.sqrt(1 + (amp.gbw / amp.pole2) ** 2)
        self.pole = unity / amp.gain
        self._matrices = {}
        self._cache = {}
        diode = params.diode
        self.diode_lines = [diode.line(0.5 * (diode.current[k] + diode.current[k + 1]))
                            for k in range(diode.current.size - 1)]

    # ------------------------------------------------------------------------
    # Circuit equations
    # ------------------------------------------------------------------------

    def derivative(self, x, w, phase, segment, clamped=False):
        p, board, net = self.p, self.p.board, self.p.network
        iL, vcap, u3, u1, u2, vc, _, v1 = x
        vin, iload, one = w

        # switch node and inductor, with the capacitor's ESL in series
        if phase == ON:
            vsw = vin - p.switch.ron * iL
        elif phase == DIODE:
            v0, rd = self.diode_lines[segment]
            vsw = -(v0 * one + rd * iL)
        if phase == IDLE:
            diL = 0.0 * iL
        else:
            diL = (vsw - board.dcr * iL - vcap - board.esr * (iL - iload)) / (
                board.inductance + board.esl)
        dvcap = (iL - iload) / board.capacitance
        vout = vcap + board.esr * (iL - iload) + board.esl * diL

        # network nodes
        vfb = u2 + vc
        vlead = vout - u3
        vinteg = u1 + vc
        i_r1 = (vout - vfb) / net.r1
        i_r3 = (vlead - vfb) / net.r3
        i_r4 = (vinteg - vfb) / net.r4
        i_r2 = vfb / net.r2

        # FB at the inverting input; the floor holds the first stage
        if clamped:
            dv1 = 0.0 * v1
        else:
            dv1 = self.pole * (p.amplifier.gain * (self.vref * one - vfb) - v1)
        dvc = self.pole2 * (v1 - vc)
        du3 = i_r3 / net.c3
        du1 = -i_r4 / net.c1
        du2 = (i_r1 + i_r3 + i_r4 - i_r2 - net.cfb * dvc) / (net.c2 + net.cfb)
        dq = iL if phase == ON else 0.0 * iL
        return np.array([diL, dvcap, du3, du1, du2, dvc, dq, dv1])

    def output(self, x, w, phase, segment, clamped):
        """VOUT at the pin: capacitor, ESR and ESL drop."""
        board = self.p.board
        deriv = self.derivative(x, w, phase, segment, clamped)
        return x[VCAP] + board.esr * (x[IL] - w[1]) + board.esl * deriv[IL]

    def matrices(self, phase, segment, clamped):
        """A and B of dx/dt = A x + B w, probed from the equations."""
        key = (phase, segment, clamped)
        if key not in self._matrices:
            zero_x, zero_w = np.zeros(STATES), np.zeros(3)
            a = np.column_stack([self.derivative(np.eye(STATES)[k], zero_w, phase, segment,
                                                 clamped) for k in range(STATES)])
            b = np.column_stack([self.derivative(zero_x, np.eye(3)[k], phase, segment,
                                                 clamped) for k in range(3)])
            self._matrices[key] = (a, b)
        return self._matrices[key]

    def propagator(self, phase, segment, clamped, dt):
        key = (phase, segment, clamped, dt)
        if key in self._cache:
            return self._cache[key]
        a, b = self.matrices(phase, segment, clamped)
        block = np.zeros((STATES + 3, STATES + 3))
        block[:STATES, :STATES] = a
        block[:STATES, STATES:] = b
        full = expm(block * dt)
        result = (full[:STATES, :STATES], full[:STATES, STATES:])
        if dt in (self.step, self.sleep_step):
            self._cache[key] = result
        return result

    def advance(self, x, w, phase, segment, clamped, dt):
        phi, gamma = self.propagator(phase, segment, clamped, dt)
        return phi @ x + gamma @ w

    # ------------------------------------------------------------------------
    # Start
    # ------------------------------------------------------------------------

    def settled_state(self, iload, vout=None, vc=None):
        """Capacitors at the DC point of the network, as the benches start.

        VC starts at the duty that the load needs, from the averaged CCM and
        DCM duty, and never more than 10 mV below the mode comparator's
        falling trip. At heavy loads near the mode threshold the converter
        can hold either continuous PWM or bursts of single cycles, and a
        start from the floor settles into bursts.
        """
        p = self.p
        vout = p.amplifier.vout_balance - 3e-3 if vout is None else vout
        if vc is None:
            point = loop.operating_point(p.board, p.switch, p.diode, self.vin, vout,
                                         max(iload, 1e-6), p.osc.freq)
            span = p.ramp.peak - p.ramp.valley
            vc = max(p.ramp.vlo + p.mode.trip_falling - 0.01, p.ramp.valley + span * point.duty)
        x = np.zeros(STATES)
        x[VCAP] = vout
        x[U3] = vout - self.vref
        x[U1] = self.vref - vc
        x[U2] = self.vref - vc
        x[VC] = vc
        x[V1] = vc
        return x

    # ------------------------------------------------------------------------
    # Run
    # ------------------------------------------------------------------------

    def run(self, load, t_end, x0=None):
        """Step from t = 0 to t_end with load(t) in amperes."""
        p = self.p
        diode = p.diode
        corners = diode.current[1:-1]

        x = self.settled_state(load(0.0)) if x0 is None else x0.copy()
        t = 0.0
        phase, segment = IDLE, 0
        clamped = x[V1] <= self.floor
        if clamped:
            x[V1] = self.floor
        clock = True            # stopped with CLK high
        running = False
        heavy = False           # HEAVY as the logic sees it
        sensed = False          # the mode comparator's decision, ahead of its delay
        latch = False           # PWM flip-flop
        tripped = False         # PWM comparator fired this cycle
        gate = False
        fall_time = 0.0
        first = False           # first cycle of a burst
        slope = self.ramp_slope
        pwm_noise = 0.0
        mode_noise = 0.0
        pending_on = None
        events = []
        sequence = 0

        def schedule(time, kind):
            nonlocal sequence
            sequence += 1
            heapq.heappush(events, (time, sequence, kind))

        def cancel(kind):
            nonlocal events
            events = [event for event in events if event[2] != kind]
            heapq.heapify(events)

        times, vouts, vcs, currents, charges, vcaps, phases = [], [], [], [], [], [], []
        gain = p.amplifier.gain
        clock_rises, clock_falls, wakes, pulses, run_spans = [], [], [], [], []
        run_start = None

        def ramp(time):
            if clock or not running:
                return p.ramp.valley
            return p.ramp.valley + slope * (time - fall_time)

        def wake(time):
            nonlocal running, run_start, first
            running = True
            first = True
            run_start = time
            wakes.append(time)
            schedule(time + p.osc.wake, "clock_fall")

        if self.mode:
            wake(0.0)

        while t < t_end:
            w = np.array([self.vin, load(t) + self.divider, 1.0])
            active = running or phase != IDLE
            dt = self.step if active else self.sleep_step
            if events:
                dt = min(dt, events[0][0] - t)
            dt = max(min(dt, t_end - t), 0.0)
            x_new = self.advance(x, w, phase, segment, clamped, dt) if dt > 0 else x.copy()

            # state events inside the step, earliest first
            fraction, kind = 2.0, None

            def check(before, after, name):
                nonlocal fraction, kind
                if before < 0 <= after:
                    f = before / (before - after)
                    if f < fraction:
                        fraction, kind = f, name

            if latch and not clock and not tripped and running:
                threshold = p.pwm.offset + pwm_noise
                check(ramp(t) - x[VC] - threshold, ramp(t + dt) - x_new[VC] - threshold, "pwm")
            if phase == DIODE:
                check(-x[IL], -x_new[IL], "zero")
                if segment > 0:
                    check(corners[segment - 1] - x[IL], corners[segment - 1] - x_new[IL], "down")
                if segment < corners.size:
                    check(x[IL] - corners[segment], x_new[IL] - corners[segment], "up")
            if clamped:
                check(gain * (self.vref - x[U2] - x[VC]) - x[V1],
                      gain * (self.vref - x_new[U2] - x_new[VC]) - x_new[V1], "release")
            else:
                check(self.floor - x[V1], self.floor - x_new[V1], "floor")
            level_before = x[VC] - p.ramp.vlo
            level_after = x_new[VC] - p.ramp.vlo
            # a fresh noise draw can leave the level past the trip already
            if sensed:
                trip = p.mode.trip_falling + mode_noise
                check(min(trip - level_before, -1e-12), trip - level_after, "light")
            else:
                trip = p.mode.trip_rising + mode_noise
                check(min(level_before - trip, -1e-12), level_after - trip, "heavy")

            if kind is not None and dt > 0:
                dt_event = fraction * dt
                x = self.advance(x, w, phase, segment, clamped, dt_event) if dt_event > 0 else x
                t += dt_event
            else:
                x = x_new
                t += dt
                kind = None

            # state events
            if kind == "floor":
                clamped = True
                x[V1] = self.floor
            elif kind == "release":
                clamped = False
            elif kind == "pwm":
                tripped = True
                schedule(t + p.pwm.delay, "pwm_off")
            elif kind == "zero":
                x[IL] = 0.0
                phase = IDLE
            elif kind == "down":
                segment -= 1
            elif kind == "up":
                segment += 1
            elif kind == "heavy":
                sensed = True
                schedule(t + p.mode.delay, "heavy_set")
                mode_noise = self.random.normal(0, p.mode.noise)
            elif kind == "light":
                sensed = False
                schedule(t + p.mode.delay, "heavy_clear")
                mode_noise = self.random.normal(0, p.mode.noise)

            # scheduled events due now
            while events and events[0][0] <= t + 1e-15:
                _, _, name = heapq.heappop(events)
                if name == "clock_fall":
                    clock = False
                    fall_time = t
                    slope = self.ramp_slope * (p.ramp.first_ratio if first else 1.0)
                    first = False
                    clock_falls.append(t)
                    pwm_noise = self.random.normal(0, p.pwm.noise)
                    tripped = False
                    # the clear dominates: VC below the valley skips the cycle
                    if p.ramp.valley - x[VC] < p.pwm.offset + pwm_noise:
                        latch = True
                        gate = True
                        pending_on = t + p.switch.delay_on
                        schedule(pending_on, "switch_on")
                    schedule(t + self.ramp_time, "clock_rise")
                elif name == "clock_rise":
                    clock = True
                    clock_rises.append(t)
                    if gate:
                        gate = False
                        self._gate_off(t, schedule, cancel, pending_on)
                        pending_on = None
                    if heavy or self.mode:
                        schedule(t + p.osc.clk_high, "clock_fall")
                    else:
                        running = False
                        run_spans.append((run_start, t))
                    mode_noise = self.random.normal(0, p.mode.noise)
                elif name == "pwm_off":
                    latch = False
                    if gate:
                        gate = False
                        self._gate_off(t, schedule, cancel, pending_on)
                        pending_on = None
                elif name == "switch_on":
                    phase, segment = ON, 0
                    pending_on = None
                    pulses.append(t)
                elif name == "switch_off":
                    if phase == ON:
                        phase = DIODE if x[IL] > 0 else IDLE
                        segment = diode.segment(x[IL])
                        if phase == IDLE:
                            x[IL] = 0.0
                elif name == "heavy_set":
                    heavy = True
                    if not running:
                        wake(t)
                elif name == "heavy_clear":
                    heavy = False

            times.append(t)
            vouts.append(self.output(x, w, phase, segment, clamped))
            vcs.append(x[VC])
            currents.append(x[IL])
            charges.append(x[QIN])
            vcaps.append(x[VCAP])
            phases.append(PHASE_CODE[phase])

        if running:
            run_spans.append((run_start, t))
        return Record(time=np.array(times), vout=np.array(vouts), vc=np.array(vcs),
                      current=np.array(currents), charge=np.array(charges),
                      vcap=np.array(vcaps), phase=np.array(phases),
                      clock_rises=clock_rises,
                      clock_falls=clock_falls, wakes=wakes, pulses=pulses, running=run_spans)

    def _gate_off(self, t, schedule, cancel, pending_on):
        """Gate falls; a pulse shorter than the driver's skew never turns on."""
        off_time = t + self.p.switch.delay_off
        if pending_on is not None and pending_on >= off_time:
            cancel("switch_on")
            return
        schedule(off_time, "switch_off")
