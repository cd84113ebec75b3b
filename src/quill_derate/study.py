from . import factors, grids
from .flow import FlowError


class StudyError(FlowError):
    pass


def run(flow, names: list, stressed: dict, levels=factors.LEVELS_MV) -> list:
    """Grow each run class's grid of the named cells, as the run does, and give the growth tasks."""
    growths = flow.growths(names, stressed, levels, flow.run_classes(names, stressed))
    if not growths:
        raise StudyError("no cell of the set stresses a device, so the study has nothing to judge")
    flow.schedule(growths)
    return growths


def final_points(growths: list) -> list:
    """Held-out points of every met pair's final grid."""
    return [point for task in growths for pair in task.growth.pairs if pair.state == grids.MET
            for point in pair.points]


def compared(points: list) -> dict:
    """Per interpolant: held-out values judged, misses and the worst."""
    if not points:
        raise StudyError("no pair met its bounds, so no final grid holds held-out points to compare on")
    result = {}
    for name in grids.COMPARED:
        worst = max(points, key=lambda point: point.judged[name].ratio)
        result[name] = {"points": len(points), "misses": sum(not point.judged[name].passed for point in points),
                        "worst": worst}
    return result
