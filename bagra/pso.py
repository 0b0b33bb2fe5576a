"""Particle-swarm minimiser with a linearly falling inertia weight.

The update rules are those of "A Hybrid Sampling Method for the Automatic Design of Analog
Integrated Circuits Considering Yield Optimization", chapter 4 (equations 4.1 to 4.3).
"""

import math
from dataclasses import dataclass, field

import numpy as np


@dataclass(frozen=True)
class Variable:
    name: str
    low: float
    high: float
    log: bool = False

    def __post_init__(self):
        if not self.low < self.high:
            raise ValueError(f"{self.name}: low {self.low} must be below high {self.high}")
        if self.log and self.low <= 0:
            raise ValueError(f"{self.name}: a log-scaled range must be positive")

    def value(self, unit):
        unit = min(max(float(unit), 0.0), 1.0)
        if self.log:
            return math.exp(math.log(self.low) + unit * (math.log(self.high) - math.log(self.low)))
        return self.low + unit * (self.high - self.low)

    def unit(self, value):
        if self.log:
            return (math.log(value) - math.log(self.low)) / (math.log(self.high) - math.log(self.low))
        return (value - self.low) / (self.high - self.low)


@dataclass
class Result:
    best: dict
    cost: float
    history: list = field(default_factory=list)


def decode(variables, unit_position):
    return {variable.name: variable.value(u) for variable, u in zip(variables, unit_position)}


def minimise(evaluate, variables, particles, iterations, seed, initial=None,
             inertia=(0.9, 0.4), acceleration=(2.0, 2.0), speed_limit=0.2):
    """Minimise a cost over a box.

    evaluate(iteration, positions) takes a list of {name: value} and returns one cost each,
    so the caller can run a whole iteration in parallel. initial may give starting positions
    ({name: value}) for the first particles; the rest start uniformly at random. Positions
    live in the unit cube, velocities are clamped to speed_limit and a particle that hits a
    wall stops there in that coordinate.
    """
    if particles < 1 or iterations < 1:
        raise ValueError("need at least one particle and one iteration")
    generator = np.random.default_rng(seed)
    dimension = len(variables)
    position = generator.random((particles, dimension))
    for index, start in enumerate(initial or []):
        if index >= particles:
            break
        position[index] = [variable.unit(start[variable.name]) for variable in variables]
    position = np.clip(position, 0.0, 1.0)
    velocity = generator.uniform(-speed_limit, speed_limit, (particles, dimension))

    own_best = position.copy()
    own_cost = np.full(particles, np.inf)
    swarm_best, swarm_cost = position[0].copy(), np.inf
    history = []
    start_weight, end_weight = inertia
    cognitive, social = acceleration

    for iteration in range(iterations):
        candidates = [decode(variables, row) for row in position]
        costs = np.asarray(evaluate(iteration, candidates), dtype=float)
        if costs.shape != (particles,):
            raise ValueError(f"evaluate gave {costs.shape} costs for {particles} particles")
        costs = np.where(np.isfinite(costs), costs, np.inf)
        for index in range(particles):
            history.append({"iteration": iteration, "particle": index, "cost": float(costs[index]),
                            **candidates[index]})
            if costs[index] < own_cost[index]:
                own_cost[index], own_best[index] = costs[index], position[index].copy()
            if costs[index] < swarm_cost:
                swarm_cost, swarm_best = float(costs[index]), position[index].copy()

        # equation 4.1, then 4.2 and 4.3
        weight = (start_weight - end_weight) * (iterations - 1 - iteration) / max(iterations - 1, 1) + end_weight
        pull_own = generator.random((particles, dimension))
        pull_swarm = generator.random((particles, dimension))
        velocity = (weight * velocity + cognitive * pull_own * (own_best - position)
                    + social * pull_swarm * (swarm_best - position))
        velocity = np.clip(velocity, -speed_limit, speed_limit)
        position = position + velocity
        walled = (position < 0.0) | (position > 1.0)
        velocity[walled] = 0.0
        position = np.clip(position, 0.0, 1.0)

    return Result(decode(variables, swarm_best), swarm_cost, history)
